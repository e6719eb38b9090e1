response bench, trim search and quadrature ac
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/trim_search.ctl

* image sense at the chosen code only: the image rejection is read there, and the
* other codes' image sweeps would double the bench's time for no figure
.control
setplot const
alterparam sense = 90
reset
ac lin 301 1meg 7meg
wrdata resp_n{$&best}.txt v(out_i) v(out_q)
echo $&best > code.txt
.endc
.end
