response bench, trim search and quadrature ac
.include $ROOT/cells/complex_biquad.spice

.param b0=0 b1=0 b2=0 sense=-90

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* quadrature source, q lags i for +3 mhz
iin_i mid in_i dc 0 ac 1
iin_q mid in_q dc 0 ac 1 {sense}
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

* image sense at every code
.control
setplot const
let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam sense = 90
  reset
  ac lin 601 1meg 7meg
  wrdata resp_n{$&code}.txt v(out_i) v(out_q)
  let code = code + 1
end
echo $&best > code.txt
.endc
.end
