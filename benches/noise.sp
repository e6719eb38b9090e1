noise bench, input-referred noise of the ip
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp

* source and loads noiseless for the ip's own figure
.param benchnoise=0

.include $ROOT/benches/trim_search.ctl
.control
ac lin 201 2.5meg 3.5meg
wrdata gain.txt v(out_i) v(out_q)

noise v(out_i) iin_i lin 201 2.5meg 3.5meg
setplot previous
wrdata noise_ip_i.txt onoise_spectrum
noise v(out_q) iin_i lin 201 2.5meg 3.5meg
setplot previous
wrdata noise_ip_q.txt onoise_spectrum

alterparam benchnoise = 1
reset
noise v(out_i) iin_i lin 201 2.5meg 3.5meg
setplot previous
wrdata noise_all_i.txt onoise_spectrum
noise v(out_q) iin_i lin 201 2.5meg 3.5meg
setplot previous
wrdata noise_all_q.txt onoise_spectrum
.endc
.end
