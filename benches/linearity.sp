linearity bench, thd of a +3 mhz tone against its size
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/trim_search.ctl

.control
set wr_singlescale
set wr_vecnames
setplot const
* start at 0.05 ua, since the first design reached 1% thd near 0.08 ua at ss_cold.
* keep 0.5 and 5 ua, which measure.linearity needs for the gain change
compose amplitudes values 0.05 0.1 0.2 0.5 1 2 5 10
let runs = length(amplitudes)
let index = 0
echo "n amplitude_ua" > amplitudes.txt
while index < runs
  let number = index + 1
  let amplitude = amplitudes[index]
  echo "$&number $&amplitude" >> amplitudes.txt
  let amp = amplitude * 1e-6
  alterparam amp = $&amp
  reset
  save out_i out_q
  * at most 3 ns a step, 111 points a period (measure.linearity wants 100); against 2 ns at tt
  * the 1% point moved from 0.8188 to 0.8195 uA and the THD at 5 uA from 4.3655 to 4.3638%,
  * and the bench runs in two thirds of the time
  tran 1n 8u 0 3n
  wrdata lin_{$&number}.txt v(out_i) v(out_q)
  let index = index + 1
end
.endc
.end
