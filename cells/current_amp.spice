* class-ab current amplifier with mirrored outputs
* one line a finger: the kit's models shift a device at the process corners by its whole
* width, and the drawn fingers are extracted one by one

.subckt current_amp in ref ibias vdd vss gp gn

* bias mirrors, 2 ua units
* wide units keep vdsat near 0.1 v, and the pfet units drop only 0.15 v on their resistors
* at tt. at ff_hot the x stage leaves gp 0.33 v from vdd, and the gp line load is 11 to
* 19 mv short of its vdsat there
xpb ibias ibias spb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb_2 ibias ibias spb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb spb vdd vss sky130_fd_pr__res_high_po w=0.35 l=75.32
xpn nbiasd pbias spn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn_2 nbiasd pbias spn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpn spn vdd vss sky130_fd_pr__res_high_po w=0.35 l=75.32
xnb nbiasd nbiasd snb vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnb snb vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6

* each bias diode is copied seven times (14 pfet fingers mirror the two of xpb, seven nfet
* fingers the one of xnb), so both bias lines are low-passed, near 150 and 170 khz at tt,
* to keep the diode and bias noise out of the band
xrp ibias pbias vss sky130_fd_pr__res_high_po w=0.35 l=215
xcfp vss pbias vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrn nbiasd nbias vss sky130_fd_pr__res_high_po w=0.35 l=215
xcfn vdd nbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* common-gate input and its replica
* two replica fingers at 2 ua set the density of the six common-gate fingers at 6 ua
xp5 c5d c5d ref ref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5_2 c5d c5d ref ref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 c5d nbias sn5 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn5 sn5 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xrc5 c5d c5 vss sky130_fd_pr__res_high_po w=0.35 l=215
xcc5 c5 ref sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcg gn c5 in in sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg_2 gn c5 in in sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg_3 gn c5 in in sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg_4 gn c5 in in sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg_5 gn c5 in in sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg_6 gn c5 in in sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp13 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp13_2 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp13_3 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp13_4 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp13_5 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp13_6 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp13 sp13 vdd vss sky130_fd_pr__res_high_po w=0.35 l=25.11

* gate line loads
xpl gp pbias spl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl_2 gp pbias spl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl_3 gp pbias spl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl_4 gp pbias spl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpl spl vdd vss sky130_fd_pr__res_high_po w=0.35 l=37.66
xnl gn nbias snl vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl_2 gn nbias snl vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl_3 gn nbias snl vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl_4 gn nbias snl vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl_5 gn nbias snl vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnl snl vss vss sky130_fd_pr__res_high_po w=0.35 l=21.52

* floating class-ab control
xcp gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcp_2 gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcp_3 gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcp_4 gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xcn gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn_2 gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* translinear references at 2 ua, twice the x-stage width
xd1 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd1_2 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd2 vbp vbp vbpm vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd2_2 vbp vbp vbpm vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnvp vbp nbias snvp vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnvp snvp vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xdn1 vbnm vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 vbn vbn vbnm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvn vbn pbias spvn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpvn_2 vbn pbias spvn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpvn spvn vdd vss sky130_fd_pr__res_high_po w=0.35 l=75.32

* x stage, two output units
xp0 in gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp0_2 in gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn0 in gn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn0_2 in gn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* output copies, written by cells/output_copies.py from here on

.subckt ca_out_inv1 out gp gn vdd vss wf=1
xp1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
.ends

.subckt ca_out_inv2 out gp gn vdd vss wf=1
xp1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp2 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn2 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
.ends

.subckt ca_out_inv12 out gp gn vdd vss wf=1
xp1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp2 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn2 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp3 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn3 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp4 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn4 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp5 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn5 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp6 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn6 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp7 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn7 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp8 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn8 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp9 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn9 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp10 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn10 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp11 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn11 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xp12 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xn12 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
.ends

.subckt ca_out_ninv1 out gp gn vdd vss wf=1
xp1 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn1 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
.ends

.subckt ca_out_ninv2 out gp gn vdd vss wf=1
xp1 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn1 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp2 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna2 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb2 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn2 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
.ends

.subckt ca_out_ninv8 out gp gn vdd vss wf=1
xp1 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn1 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp2 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna2 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb2 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn2 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp3 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb3 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn3 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb3 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp4 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna4 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb4 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn4 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa4 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb4 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp5 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna5 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb5 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn5 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa5 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb5 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp6 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna6 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb6 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn6 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa6 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb6 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp7 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna7 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb7 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn7 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa7 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb7 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp8 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna8 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb8 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn8 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa8 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb8 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
.ends

.subckt ca_out_ninv12 out gp gn vdd vss wf=1
xp1 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn1 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp2 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna2 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb2 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn2 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp3 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb3 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn3 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb3 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp4 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna4 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb4 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn4 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa4 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb4 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp5 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna5 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb5 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn5 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa5 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb5 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp6 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna6 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb6 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn6 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa6 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb6 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp7 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna7 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb7 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn7 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa7 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb7 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp8 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna8 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb8 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn8 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa8 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb8 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp9 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna9 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb9 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn9 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa9 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb9 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp10 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna10 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb10 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn10 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa10 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb10 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp11 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna11 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb11 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn11 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa11 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb11 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xp12 a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.5} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xna12 a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xnb12 out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xn12 b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf=1 ad={0.29*max(0.42,0.5*wf)} as={0.29*max(0.42,0.5*wf)} pd={2*max(0.42,0.5*wf)+0.58} ps={2*max(0.42,0.5*wf)+0.58}
xpa12 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
xpb12 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf} l={0.75} nf=1 ad={0.29*1.2*wf} as={0.29*1.2*wf} pd={2*1.2*wf+0.58} ps={2*1.2*wf+0.58}
.ends
