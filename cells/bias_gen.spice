* constant-gm bias, one 2 ua sink per consumer

.subckt bias_gen vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6

* beta multiplier, k = 4
* the current follows 1/(kp rs^2), so every ca's gm tracks the filter's own poly r
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vp vn sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_2 vp vn sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_3 vp vn sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_4 vp vn sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs sn2 vss vss sky130_fd_pr__res_high_po w=2.85 l=362

* start-up
* at zero current vp sits one pfet threshold below vdd and this diode lifts vn.
* running, vp sits 100 to 297 mv below vn, but 39 mv above it at ff_hot, where the
* diode carries 0.42 pa against 1.43 ua in each mirror finger and so stays off.
* an lvt device is needed because a standard one does not conduct at 1.7 v and -40 c
xs1 vp vp vn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
xo0 ib0 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1 ib1 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 ib2 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo3 ib3 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo4 ib4 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo5 ib5 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo6 ib6 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
