* mid-rail reference

.subckt midrail_ref vdd vss ibias vcm

* bias mirrors, 2 ua units as in current_amp
xpb ibias ibias spb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb spb vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xpn nd ibias spn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpn spn vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xnd nd nd snd vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnd snd vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6

* divider, 2 ua, filtered near 90 khz
xr1 vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=485
xr2 vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=485
xcd vss vdiv vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* error amplifier, 1 ua tail
* the follower alone is off by vsg_p - vgs_n, up to 170 mv at ff_hot, so it is
* closed in a slow loop that holds vcm within a few mv of the divider. the wide
* pair sits low enough above the tail for the tail sink to stay saturated
xnt tail nd snt vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnt snt vss vss sky130_fd_pr__res_high_po w=0.35 l=215
xa1 m vdiv tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 g vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xam m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xag g m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcg vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* level shifters
xps na ibias sps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrps sps vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xpi vss g na vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_2 vss g na vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni vdd g nb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns nb nd sns vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrns sns vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6

* class-ab output
* 24 fingers and short, to bring na down for the level-shift source xps. with 12 ua drawn
* at tt xps is still 0.09 v short of its vdsat, and 0.03 to 0.14 v over the corners
xno vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_2 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_3 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_4 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_5 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_6 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_7 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_8 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_9 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_10 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_11 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_12 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_13 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_14 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_15 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_16 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_17 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_18 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_19 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_20 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_21 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_22 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_23 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_24 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo vss nb vo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_2 vss nb vo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_3 vss nb vo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_4 vss nb vo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_5 vss nb vo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_6 vss nb vo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output filter, 4 kohm and 40 pf
* the resistor sits inside the loop, so its 50 mv drop is taken out, and it
* keeps the follower noise out of the band
xro vo vcm vss sky130_fd_pr__res_high_po w=1 l=12.3
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvm vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=20 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcvn vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=20 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends
