passive quadrature network for the measurement tests
* ngspice -b passive.sp in this folder writes every .txt file beside it
* resistive loads whose input-referred noise is 4kT/R, independent of frequency
.param benchnoise=0 qphase=0
iin_i 0 out_i dc 0.5u ac 1 sin(0.5u 1u 3meg 0 0 90)
iin_q 0 out_q dc 0.5u ac 1 -90 sin(0.5u 0.9u 3meg 0 0 {qphase})
r_i out_i 0 2k
rb_i out_i 0 2k noisy={benchnoise}
c_i out_i 0 1p
r_q out_q 0 4k
rb_q out_q 0 4k noisy={benchnoise}
c_q out_q 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
ac lin 11 2.5meg 3.5meg
wrdata gain.txt v(out_i) v(out_q)
noise v(out_i) iin_i lin 11 2.5meg 3.5meg
setplot noise1
wrdata noise_ip_i.txt onoise_spectrum
noise v(out_q) iin_q lin 11 2.5meg 3.5meg
setplot noise3
wrdata noise_ip_q.txt onoise_spectrum
alterparam benchnoise=1
reset
noise v(out_i) iin_i lin 11 2.5meg 3.5meg
setplot noise5
wrdata noise_all_i.txt onoise_spectrum
noise v(out_q) iin_q lin 11 2.5meg 3.5meg
setplot noise7
wrdata noise_all_q.txt onoise_spectrum
* a +3 mhz tone, then the -3 mhz image, 16 us each, interpolated onto 10 ns
tran 10n 16u 0 1n
linearize v(out_i) v(out_q)
wrdata sep_tone.txt v(out_i) v(out_q)
alterparam qphase=180
reset
tran 10n 16u 0 1n
linearize v(out_i) v(out_q)
wrdata sep_image.txt v(out_i) v(out_q)
.endc
.end
