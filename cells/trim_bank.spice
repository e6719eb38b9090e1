* binary mim trim bank

.subckt trim_bank node vss b0 b1 b2

* one unit of 1.07 pf, repeated for the upper bits so they ratio
xc0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0
xc1a node bottom1 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0
xc1b node bottom1 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0
xc2a node bottom2 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0
xc2b node bottom2 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0
xc2c node bottom2 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0
xc2d node bottom2 sky130_fd_pr__cap_mim_m3_1 w=23.0 l=23.0

* switches
* two 2 um fingers per unit keep ron c equal across bits, 0.35 ns at ss_hot
* drains sit between fingers to keep the off-state junction small
xs0 bottom0 b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs1 bottom1 b1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs2 bottom2 b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
.ends
