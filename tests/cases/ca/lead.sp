integrating branch and x node of known values for the ca bench tests
* ngspice -b lead.sp in this folder writes op.txt, lead.txt and open.txt
* branch 300 ohm + 10 pf: lead atan(2 pi 3 mhz 300 10p) = 3.237 deg
* x node 20 kohm || 1 pf: pole at 7.958 mhz
* supply 1.8 v across 6 kohm: 300 ua
vdd vdd 0 dc 1.8
vsupply vdd load dc 0
rload load 0 6k
vmid mid 0 dc 0.9
vlead_n1i n1i mid dc 0 ac 1
rs n1i c1i 300
c1 c1i 0 10p
itian 0 x dc 0 ac 1
rx x 0 20k
cx x 0 1p
.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt i(vsupply)
ac lin 3 2.9meg 3.1meg
wrdata lead.txt i(vlead_n1i)
ac dec 40 10k 2g
wrdata open.txt v(x)
.endc
.end
