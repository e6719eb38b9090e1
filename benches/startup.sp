startup bench, supply ramp from 0 v with every node at 0 v
.include $ROOT/cells/complex_biquad.spice

.param b0=0 b1=0 b2=0

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vss vss 0 0
vmid mid 0 {vdd/2}

* source at rest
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
save @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
tran 10n 22u uic
let reference = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
meas tran ibias find reference at=22u
let ibias_ua = abs(ibias) * 1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
