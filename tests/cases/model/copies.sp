x node of 1.06 kohm and 23.7 uh with two one-pole copies, for the model fit tests
* ngspice -b copies.sp in this folder writes drive.txt
* copy into n1q: -6 / (1 + j f / 66 meg), copy into n2i: +1 / (1 + j f / 44 meg)
vdrive drive 0 dc 0 ac 1
rsource drive source 25k
vsense source x dc 0
rx x xl 1.06k
lx xl 0 23.7u
fsense 0 sensed vsense 1
rsensed sensed 0 1
epole_n1q in_n1q 0 sensed 0 1
rpole_n1q in_n1q lag_n1q 1k
cpole_n1q lag_n1q 0 {1 / (2 * 3.141592653589793 * 1k * 66meg)}
gcopy_n1q 0 pin_n1q lag_n1q 0 -6
vcopy_n1q pin_n1q 0 dc 0
epole_n2i in_n2i 0 sensed 0 1
rpole_n2i in_n2i lag_n2i 1k
cpole_n2i lag_n2i 0 {1 / (2 * 3.141592653589793 * 1k * 44meg)}
gcopy_n2i 0 pin_n2i lag_n2i 0 1
vcopy_n2i pin_n2i 0 dc 0
.control
set wr_singlescale
set wr_vecnames
ac lin 3 2.9meg 3.1meg
wrdata drive.txt v(x) i(vsense) i(vcopy_n1q) i(vcopy_n2i)
.endc
.end
