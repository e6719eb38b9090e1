response bench, trim search and quadrature ac
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp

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
