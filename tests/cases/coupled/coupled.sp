complex pole with unequal cross-couplings for the separation tests
* ngspice -b coupled.sp in this folder writes sep_tone.txt and sep_image.txt
* each output integrates its source current on 50 kohm and 10 pf, and the two outputs couple
* through transconductances of 200 and 178 us, so the pole sits near +3 mhz and part of the
* image turns into +3 mhz. The unequal source sizes add an imbalance of their own.
* steps of 1 ns keep the integration error of the image near 0.01 db; the files are
* interpolated onto 10 ns to stay small
.param qphase=0
iin_i 0 out_i dc 0 sin(0 1u 3meg 0 0 90)
iin_q 0 out_q dc 0 sin(0 0.9u 3meg 0 0 {qphase})
r_i out_i 0 50k
c_i out_i 0 10p
g_i out_i 0 out_q 0 200u
r_q out_q 0 50k
c_q out_q 0 10p
g_q 0 out_q out_i 0 178u
.control
set wr_singlescale
set wr_vecnames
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
