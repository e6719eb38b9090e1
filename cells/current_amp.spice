* class-ab current amplifier with mirrored outputs

.subckt current_amp in ref ibias vdd vss gp gn cg=1

* bias mirrors, 2 ua units
xpb ibias ibias spb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpb spb vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xpn nbiasd pbias spn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpn spn vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xnb nbiasd nbiasd snb vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb snb vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6

* the mirrors into x copy their diode up to 11 times, so both gate lines are
* low-passed near 150 khz to keep the diode and bias noise out of the band
xrp ibias pbias vss sky130_fd_pr__res_high_po w=0.35 l=215
xcfp vss pbias vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xrn nbiasd nbias vss sky130_fd_pr__res_high_po w=0.35 l=215
xcfn vdd nbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6

* common-gate input and its replica
* one replica finger at 2 ua sets the density of the cg fingers at 6 ua each
xp5 c5d c5d ref ref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xn5 c5d nbias sn5 vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn5 sn5 vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xrc5 c5d c5 vss sky130_fd_pr__res_high_po w=0.35 l=215
xcc5 c5 ref sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcg gn c5 in in sky130_fd_pr__pfet_01v8_lvt w={24*cg} l=0.5 nf={6*cg} ad={0.58*cg} as={0.87*cg} pd={4.6*cg} ps={6.9*cg}
xp13 in pbias sp13 vdd sky130_fd_pr__pfet_01v8_lvt w={6*cg} l=2 nf={3*cg} ad={0.87*cg} as={0.87*cg} pd={6.9*cg} ps={6.9*cg}
xrp13 sp13 vdd vss sky130_fd_pr__res_high_po w=0.35 l={107.6/(3*cg)}

* gate line loads
xpl gp pbias spl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xrpl spl vdd vss sky130_fd_pr__res_high_po w=0.35 l=53.8
xnl gn nbias snl vss sky130_fd_pr__nfet_01v8 w={3*cg+2} l=2 nf={3*cg+2} ad=0.9 as=0.9 pd=7 ps=7
xrnl snl vss vss sky130_fd_pr__res_high_po w=0.35 l={107.6/(3*cg+2)}

* floating class-ab control
xcp gn vbp gp vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 nf=4 ad=1.4 as=2.1 pd=11.9 ps=17.9
xcn gp vbn gn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* translinear references, half the x-stage width
xd1 vbpm vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 nf=2 ad=0.7 as=1.4 pd=5.96 ps=11.92
xd2 vbp vbp vbpm vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 nf=2 ad=0.7 as=1.4 pd=5.96 ps=11.92
xnvp vbp nbias snvp vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnvp snvp vss vss sky130_fd_pr__res_high_po w=0.35 l=107.6
xdn1 vbnm vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 vbn vbn vbnm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvn vbn pbias spvn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpvn spvn vdd vss sky130_fd_pr__res_high_po w=0.35 l=107.6

* x stage, one output unit
xp0 in gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=2 ad=0.35 as=0.7 pd=2.98 ps=5.96
xn0 in gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2 ad=0.15 as=0.3 pd=1.58 ps=3.16
.ends

* inverting output, nf fingers of half a unit each
.subckt ca_out_inv out gp gn vdd vss nf=2 wf=1
xp out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf*nf} l=0.5 nf={nf} ad={0.35*wf*nf/2+0.1} as={0.35*wf*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
xn out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)*nf} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf={nf} ad={0.15*nf/2+0.1} as={0.15*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
.ends

* non-inverting output through one more mirror
* the mirror length trades its lag against the gain error from its diode voltage,
* which differs from vcm; 0.75 um with the +-6 copies 6% narrower balances both
.subckt ca_out_ninv out gp gn vdd vss nf=2 wf=1
xp a gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf*nf} l=0.5 nf={nf} ad={0.35*wf*nf/2+0.1} as={0.35*wf*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
xna a a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)*nf} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf={nf} ad={0.15*nf/2+0.1} as={0.15*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
xnb out a vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)*nf} l={0.75*max(0.42,0.5*wf)/(0.5*wf)} nf={nf} ad={0.15*nf/2+0.1} as={0.15*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
xn b gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*wf)*nf} l={0.5*max(0.42,0.5*wf)/(0.5*wf)} nf={nf} ad={0.15*nf/2+0.1} as={0.15*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
xpa b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf*nf} l=0.75 nf={nf} ad={0.35*wf*nf/2+0.1} as={0.35*wf*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={1.2*wf*nf} l=0.75 nf={nf} ad={0.35*wf*nf/2+0.1} as={0.35*wf*nf/2+0.1} pd={1.5*nf+1} ps={1.5*nf+1}
.ends
