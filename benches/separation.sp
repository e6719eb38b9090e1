separation bench, +3 mhz tone and -3 mhz image in runs of their own
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp
.param image=0

* image, q leads i
iim_i mid in_i dc 0 sin(0 {image} 3meg 0 0 90)
iim_q mid in_q dc 0 sin(0 {image} 3meg 0 0 180)

.include $ROOT/benches/trim_search.ctl

* tone and image in separate runs, so that each output's 3 mhz line of the image run is all
* that the image puts there, the part that the i/q imbalance turns into +3 mhz included.
* 0.25 ua lies below the 1% thd input at every corner. At that size 20 us of settling instead of
* the 6 us that measure.separation skips moved the figure by under 0.05 db at ss_cold and ss_hot
.control
set wr_singlescale
set wr_vecnames
setplot const
let level = 0.25e-6
save out_i out_q

alterparam amp = $&level
reset
tran 2n 16u 0 4n
wrdata sep_tone.txt v(out_i) v(out_q)

alterparam amp = 0
alterparam image = $&level
reset
tran 2n 16u 0 4n
wrdata sep_image.txt v(out_i) v(out_q)
.endc
.end
