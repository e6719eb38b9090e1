resistor network of known noise for the noise share tests
* ngspice -b noise.sp in this folder writes noise.txt
* 10k in xa and 40k in xb in parallel at out, plus a mosfet whose noise is only summed
.subckt leg a r=1k
r1 a 0 {r}
.ends
iin 0 out dc 20u ac 1
xa out leg r=10k
xb out leg r=40k
vg g 0 dc 0.5
m1 out g 0 0 nch w=2u l=1u
.model nch nmos level=1 vto=0.4 kp=100u
.control
set wr_singlescale
set wr_vecnames
noise v(out) iin lin 3 2.9meg 3.1meg 1
setplot noise1
wrdata noise.txt all
.endc
.end
