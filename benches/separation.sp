separation bench, +3 mhz tone against a -3 mhz image
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp
.param amp=2u

* image of equal size, q leads i, offset 60 degrees from the tone
iim_i mid in_i dc 0 sin(0 {amp} 3meg 0 0 150)
iim_q mid in_q dc 0 sin(0 {amp} 3meg 0 0 240)

.include $ROOT/benches/trim_search.ctl

.control
save out_i out_q
tran 2n 10u 0 4n
wrdata sep.txt v(out_i) v(out_q)
.endc
.end
