* binary mim trim bank

.subckt trim_bank node vss b0 b1 b2

* bit 0 is two array units of 0.539 pf, the upper bits four and eight, so the bits ratio exactly
xc0a node bottom0 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc0b node bottom0 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1a node bottom1 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1b node bottom1 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1c node bottom1 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1d node bottom1 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2a node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2b node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2c node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2d node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2e node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2f node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2g node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc2h node bottom2 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26

* switches
* two 2 um fingers for every two units keep ron c equal across bits, 0.35 ns at ss_hot
* drains sit between fingers to keep the off-state junction small
xs0 bottom0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0_2 bottom0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_2 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_3 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_4 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_2 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_3 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_4 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_5 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_6 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_7 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_8 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
