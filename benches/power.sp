power bench, idle supply from a transient
.include $ROOT/cells/complex_biquad.spice

.param b0=0 b1=0 b2=0

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* idle source
iin_i mid in_i dc 0 ac 1
iin_q mid in_q dc 0 ac 1 -90
rs_i in_i mid 20k
cs_i in_i mid 1p
rs_q in_q mid 20k
cs_q in_q mid 1p

* loads
rl_i out_i mid 2k
cl_i out_i mid 0.5p
rl_q out_q mid 2k
cl_q out_q mid 0.5p

* trim pins
vb0 d0 0 dc {b0*vdd} pwl(0 0 20n 0 21n {b0*vdd})
vb1 d1 0 dc {b1*vdd} pwl(0 0 20n 0 21n {b1*vdd})
vb2 d2 0 dc {b2*vdd} pwl(0 0 20n 0 21n {b2*vdd})
rb0 d0 trim0 1k
rb1 d1 trim1 1k
rb2 d2 trim2 1k

.include $ROOT/benches/trim_search.ctl

.control
save vdd vdd#branch
tran 5n 6u
let supply_power = -i(vdd) * v(vdd)
meas tran idle avg supply_power from=4u to=6u
let power_mw = idle * 1e3
echo "power_mw = $&power_mw"
.endc
.end
