dc input bench, centre frequency with a dc current on both inputs
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/trim_search.ctl

* centre at the applied code with no dc input, then with +2 and -2 ua on both inputs
.control
setplot const
compose currents values 0 2e-6 (-2e-6)
let runs = length(currents)
compose centres values 0 0 0
let index = 0
while index < runs
  let current = currents[index]
  alterparam idc = $&current
  reset
  ac lin 301 1meg 7meg
  let peak = -1
  let flo = -1
  let fhi = -1
  meas ac peak max vm(out_i)
  let edge = peak / sqrt(2)
  meas ac flo when vm(out_i)=$&edge rise=1
  meas ac fhi when vm(out_i)=$&edge fall=last
  if peak <= 0 or flo <= 0 or fhi <= flo
    echo "band edges not found with $&current a dc input"
    quit 1
  end
  let centres[index] = (flo + fhi) / 2
  let index = index + 1
end
let fc_mhz = centres[0] / 1e6
let fc_shift_pct_plus_2ua = 100 * (centres[1] / centres[0] - 1)
let fc_shift_pct_minus_2ua = 100 * (centres[2] / centres[0] - 1)
echo "fc_mhz = $&fc_mhz"
echo "fc_shift_pct_plus_2ua = $&fc_shift_pct_plus_2ua"
echo "fc_shift_pct_minus_2ua = $&fc_shift_pct_minus_2ua"
.endc
.end
