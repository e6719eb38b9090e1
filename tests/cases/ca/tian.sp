two-stage loop of known return ratio for the probe tests
* ngspice -b tian.sp in this folder writes tian_1.txt and tian_2.txt
* t = gm1 ra / (1 + s ra ca) * gm2 (rb || rx) / (1 + s (rb || rx) cb), probed between drv and x
.param tian_v=0 tian_i=0
vtian x drv dc 0 ac {tian_v}
itian 0 x dc 0 ac {tian_i}
rx x 0 200k
g1 a 0 x 0 1m
ra a 0 10k
ca a 0 0.8p
g2 0 drv a 0 100u
rb drv 0 200k
cb drv 0 15.9p
.control
set wr_singlescale
set wr_vecnames
alterparam tian_v=1
reset
ac dec 10 10k 1g
wrdata tian_1.txt v(x) i(vtian)
destroy all
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 10 10k 1g
wrdata tian_2.txt v(x) i(vtian)
.endc
.end
