linearity bench, thd of a +3 mhz tone against its size
.include $ROOT/cells/complex_biquad.spice

.param b0=0 b1=0 b2=0 amp=1u

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* quadrature tone, q lags i
iin_i mid in_i dc 0 ac 1 sin(0 {amp} 3meg 0 0 90)
iin_q mid in_q dc 0 ac 1 -90 sin(0 {amp} 3meg 0 0 0)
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
set wr_singlescale
set wr_vecnames
setplot const
compose amplitudes values 0.5 1 2 4 5 6 8 10 13 16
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
  tran 1n 8u 0 2n
  wrdata lin_{$&number}.txt v(out_i) v(out_q)
  let index = index + 1
end
.endc
.end
