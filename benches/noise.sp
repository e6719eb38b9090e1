noise bench, input-referred noise of the ip
.include $ROOT/cells/complex_biquad.spice

.param b0=0 b1=0 b2=0 benchnoise=0

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* source and load are noiseless for the ip's own figure
iin_i mid in_i dc 0 ac 1
iin_q mid in_q dc 0 ac 1 -90
rs_i in_i mid 20k noisy={benchnoise}
cs_i in_i mid 1p
rs_q in_q mid 20k noisy={benchnoise}
cs_q in_q mid 1p

* loads
rl_i out_i mid 2k noisy={benchnoise}
cl_i out_i mid 0.5p
rl_q out_q mid 2k noisy={benchnoise}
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
