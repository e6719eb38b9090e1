* source, loads, mid-rail and trim pins of every filter bench
* source and loads return to the bench's own mid-rail, never to vcm, because signal current
* through vcm enters all four integrator nodes alike and turns the image into the passband.
* a deck that needs other values gives .param again after the include; the last one holds
.param b0=0 b1=0 b2=0 idc=0 amp=0 drive=1 sense=-90 benchnoise=1

vss vss 0 dc 0
vmid mid 0 dc {vdd/2}

* quadrature source, q lags i for +3 mhz
iin_i mid in_i dc {idc} ac {drive} sin({idc} {amp} 3meg 0 0 90)
iin_q mid in_q dc {idc} ac {drive} {sense} sin({idc} {amp} 3meg 0 0 0)
rs_i in_i mid 20k noisy={benchnoise}
cs_i in_i mid 1p
rs_q in_q mid 20k noisy={benchnoise}
cs_q in_q mid 1p

* loads
rl_i out_i mid 2k noisy={benchnoise}
cl_i out_i mid 0.5p
rl_q out_q mid 2k noisy={benchnoise}
cl_q out_q mid 0.5p

* trim pins through 1 kohm, 1 ns edges
vb0 d0 0 dc {b0*vdd} pwl(0 0 20n 0 21n {b0*vdd})
vb1 d1 0 dc {b1*vdd} pwl(0 0 20n 0 21n {b1*vdd})
vb2 d2 0 dc {b2*vdd} pwl(0 0 20n 0 21n {b2*vdd})
rb0 d0 trim0 1k
rb1 d1 trim1 1k
rb2 d2 trim2 1k
