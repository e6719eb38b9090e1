* mid-rail reference

.subckt midrail_ref vdd vss ibias vcm

* bias mirrors
* only the input pair is degenerated, since the sinks below keep only 0.3 v at ss_cold
xpb ibias ibias spb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb spb vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xpn nd ibias spn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpn spn vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
* two 1 ua fingers, so that the tail takes one and the stack sink two
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd_2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider, 2 ua, filtered near 90 khz
xr1 vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=485
xr2 vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=485
xcd vss vdiv vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* error amplifier, 1 ua tail
* vcm drives the diode side, since the stack driver xps inverts once more
xnt tail nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1 g vdiv tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2 m vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xam m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xag g m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-ab bias: a driven stack of two diodes that copies the follower
* xps is four xam fingers, so g rests on m at the sink's 2 ua. it loses 5 to 10% of its
* current with 0.18 v across it at ss_cold, which the amplifier's gain divides to under 0.1 mv
xps na g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps_2 na g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps_3 na g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps_4 na g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* miller capacitor with a series resistor above 1/gm of xps, which turns the right-half-plane
* zero of the second stage into a lead
xcc na cz sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrz cz g vss sky130_fd_pr__res_high_po w=0.35 l=64
* the diodes are the follower's fingers at a quarter of the count, and their sources sit on
* m1 within 40 mv of vo, so each pair runs at one body bias. unloaded, the follower carries
* 4.8 to 5.9 times the stack current over the corners, above the ratio of 4 because its drains
* sit further from its sources. the pfets have their bodies on their sources, which keeps nb
* 0.3 v above vss at ss_cold
xdn na na m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_2 na na m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_3 na na m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_4 na na m1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp nb nb m1 m1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp_2 nb nb m1 m1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp_3 nb nb m1 m1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp_4 nb nb m1 m1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns nb nf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns_2 nb nf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the sink's gate is low-passed near 120 khz, and na held by 3 pf, to keep the noise of
* the bias out of vcm in band
xrf nd nf vss sky130_fd_pr__res_high_po w=0.35 l=430
xcf vss nf vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcn vss na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* class-ab follower, 6.1 to 17.4 ua a side with no load
* it sources the net 4.4 to 15.6 ua that the amplifiers' replicas draw from vcm and keeps 4.8 ua
* or more on the p side; l = 1 on the nfets keeps na low enough for xps at ss_cold,
* l = 0.5 on the pfets keeps their vsg lowest
xno vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_2 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_3 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_4 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_5 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_6 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_7 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_8 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_9 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_10 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_11 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_12 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_13 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_14 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_15 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno_16 vdd na vo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_2 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_3 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_4 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_5 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_6 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_7 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_8 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_9 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_10 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_11 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_12 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_13 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_14 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_15 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_16 vss nb vo vo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output filter, 4 kohm and 40 pf
* the resistor sits inside the loop, so its drop is taken out, and it
* keeps the follower noise out of the band
xro vo vcm vss sky130_fd_pr__res_high_po w=1 l=12.3
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvm vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=20 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcvn vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=20 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends
