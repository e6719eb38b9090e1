* class-ab current amplifier with mirrored outputs
* one line a finger: the kit's models shift a device at the process corners by its whole
* width, and the drawn fingers are extracted one by one

.subckt current_amp in ref ibias vdd vss gp gn vcp vcn iq=4 ic=4 cac=4

* bias mirrors from the 2 ua of bias_gen
xpb ibias ibias spb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpb spb vdd vss sky130_fd_pr__res_high_po w=0.35 l=20
xpn nd ibias spn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpn spn vdd vss sky130_fd_pr__res_high_po w=0.35 l=20
xnd nd nd snd vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnd snd vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* common-gate input, ic ua through x with no net bias current into it
* both sources are long and degenerated, so their noise at x stays small
xps in ibias sps vdd sky130_fd_pr__pfet_01v8_lvt w={ic} l=2 nf=1 ad={0.29*ic} as={0.29*ic} pd={2*ic+0.58} ps={2*ic+0.58}
xps_2 in ibias sps vdd sky130_fd_pr__pfet_01v8_lvt w={ic} l=2 nf=1 ad={0.29*ic} as={0.29*ic} pd={2*ic+0.58} ps={2*ic+0.58}
xrps sps vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
xcg gn vcg in vdd sky130_fd_pr__pfet_01v8_lvt w={2*ic} l=0.5 nf=1 ad={0.58*ic} as={0.58*ic} pd={4*ic+0.58} ps={4*ic+0.58}
xns gn nd sns vss sky130_fd_pr__nfet_01v8 w={ic/2} l=2 nf=1 ad={0.145*ic} as={0.145*ic} pd={ic+0.58} ps={ic+0.58}
xns_2 gn nd sns vss sky130_fd_pr__nfet_01v8 w={ic/2} l=2 nf=1 ad={0.145*ic} as={0.145*ic} pd={ic+0.58} ps={ic+0.58}
xrns sns vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* replica of the common gate, so x sits on ref
* twice the density of xcg at ic = 4 makes up for its larger drain voltage
xcr vcg vcg ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr vcg nd snr vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnr snr vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* cascode biases of the non-inverting copies. with xcr they draw about 2.8 ua out of ref
* and xncr returns about 1 ua, so midrail_ref sources the rest
xcpr vcp vcp ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp vcp nd sncp vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrncp sncp vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xpcn vcn ibias spcn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpcn spcn vdd vss sky130_fd_pr__res_high_po w=0.35 l=40
xncr vcn vcn ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbp vss vcp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbn vdd vcn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gp set by a replica at dc and coupled to gn above 50 khz, so the class-ab stage
* needs no floating control and works whether its gate lines cross or not
xpr pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w={12/iq} l=1 nf=1 ad={0.29*12/iq} as={0.29*12/iq} pd={24/iq+0.58} ps={24/iq+0.58}
xnpr pr nd snpr vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnpr snpr vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb pr gp vss sky130_fd_pr__res_high_po w=0.35 l=1500
xcac gn gp sky130_fd_pr__cap_mim_m3_1 w={sqrt(cac*500)} l={sqrt(cac*500)}

* x stage, two output units
xp0 in gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp0_2 in gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn0 in gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_2 in gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* output copies, written by cells/output_copies.py from here on

.subckt ca_out_inv1 out gp gn vcp vcn vdd vss wf=1
xp1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
.ends

.subckt ca_out_inv2 out gp gn vcp vcn vdd vss wf=1
xp1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp2 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn2 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
.ends

.subckt ca_out_inv12 out gp gn vcp vcn vdd vss wf=1
xp1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp2 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn2 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp3 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn3 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp4 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn4 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp5 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn5 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp6 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn6 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp7 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn7 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp8 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn8 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp9 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn9 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp10 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn10 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp11 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn11 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xp12 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xn12 out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
.ends

.subckt ca_out_ninv1 out gp gn vcp vcn vdd vss wf=1
xp1 c1 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc1 a vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn1 d1 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc1 b vcn d1 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
.ends

.subckt ca_out_ninv2 out gp gn vcp vcn vdd vss wf=1
xp1 c1 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc1 a vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn1 d1 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc1 b vcn d1 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp2 c2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc2 a vcp c2 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna2 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn2 d2 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc2 b vcn d2 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb2 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
.ends

.subckt ca_out_ninv10 out gp gn vcp vcn vdd vss wf=1
xp1 c1 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc1 a vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xn1 d1 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc1 b vcn d1 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xp2 c2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc2 a vcp c2 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna2 a a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xn2 d2 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc2 b vcn d2 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xp3 c3 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc3 a vcp c3 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna3 a a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xn3 d3 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc3 b vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xp4 c4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc4 a vcp c4 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna4 a a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xn4 d4 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc4 b vcn d4 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa4 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xp5 c5 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc5 a vcp c5 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna5 a a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xn5 d5 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc5 b vcn d5 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa5 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb2 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb3 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb3 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb4 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb4 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb5 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb5 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb6 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb6 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb7 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb7 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb8 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb8 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb9 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb9 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xnb10 out a vss vss sky130_fd_pr__nfet_01v8 w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
xpb10 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.84} l={1} nf=1 ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
.ends

.subckt ca_out_ninv12 out gp gn vcp vcn vdd vss wf=1
xp1 c1 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc1 a vcp c1 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna1 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn1 d1 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc1 b vcn d1 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa1 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp2 c2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc2 a vcp c2 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna2 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn2 d2 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc2 b vcn d2 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp3 c3 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc3 a vcp c3 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna3 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn3 d3 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc3 b vcn d3 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa3 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp4 c4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc4 a vcp c4 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna4 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn4 d4 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc4 b vcn d4 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa4 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp5 c5 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc5 a vcp c5 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna5 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn5 d5 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc5 b vcn d5 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa5 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp6 c6 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc6 a vcp c6 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna6 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn6 d6 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc6 b vcn d6 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa6 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp7 c7 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc7 a vcp c7 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna7 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn7 d7 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc7 b vcn d7 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa7 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp8 c8 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc8 a vcp c8 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna8 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn8 d8 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc8 b vcn d8 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa8 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp9 c9 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc9 a vcp c9 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna9 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn9 d9 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc9 b vcn d9 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa9 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp10 c10 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc10 a vcp c10 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna10 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn10 d10 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc10 b vcn d10 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa10 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp11 c11 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc11 a vcp c11 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna11 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn11 d11 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc11 b vcn d11 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa11 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xp12 c12 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={6*wf} l={1} nf=1 ad={0.29*6*wf} as={0.29*6*wf} pd={2*6*wf+0.58} ps={2*6*wf+0.58}
xpc12 a vcp c12 vdd sky130_fd_pr__pfet_01v8_lvt w={4*wf} l={0.5} nf=1 ad={0.29*4*wf} as={0.29*4*wf} pd={2*4*wf+0.58} ps={2*4*wf+0.58}
xna12 a a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xn12 d12 gn vss vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,wf)} l={max(0.42,wf)/wf} nf=1 ad={0.29*max(0.42,wf)} as={0.29*max(0.42,wf)} pd={2*max(0.42,wf)+0.58} ps={2*max(0.42,wf)+0.58}
xnc12 b vcn d12 vss sky130_fd_pr__nfet_01v8_lvt w={max(0.42,2*wf)} l={0.5} nf=1 ad={0.29*max(0.42,2*wf)} as={0.29*max(0.42,2*wf)} pd={2*max(0.42,2*wf)+0.58} ps={2*max(0.42,2*wf)+0.58}
xpa12 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb1 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb1 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb2 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb2 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb3 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb3 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb4 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb4 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb5 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb5 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb6 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb6 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb7 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb7 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb8 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb8 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb9 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb9 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb10 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb10 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb11 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb11 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xnb12 out a vss vss sky130_fd_pr__nfet_01v8 w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
xpb12 out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={0.42} l={0.5} nf=1 ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
.ends
