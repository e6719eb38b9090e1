* cadbiquad behavioural view, the verilog-a current amplifier in place of every ca

.subckt complex_biquad_model vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2

* mid-rail
* vcm is the transistor filter's operating point at the same corner, so no bias or mid-rail block is modelled
vvcm vcm vss dc {model_vcm}

* input amplifiers, gain 5, each behind its 4 kohm from the pin
xri_i in_i xii vss sky130_fd_pr__res_high_po w=2.85 l=33.5
nin_i xii vcm n1i vcm vcm vcm in_i_model
xri_q in_q xiq vss sky130_fd_pr__res_high_po w=2.85 l=33.5
nin_q xiq vcm n1q vcm vcm vcm in_q_model

* first integrators, the drawn core's eight segments, and 18 units behind the lead resistor
xr1_i1 n1i r1i1 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i2 r1i1 r1i2 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i3 r1i2 r1i3 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i4 r1i3 r1i4 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i5 r1i4 r1i5 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i6 r1i5 r1i6 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i7 r1i6 r1i7 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i8 r1i7 x1i vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xc1_i1 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i2 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i3 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i4 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i5 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i6 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i7 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i8 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i9 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i10 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i11 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i12 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i13 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i14 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i15 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i16 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i17 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_i18 c1i vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xrs1_i n1i c1i vss sky130_fd_pr__res_high_po w=2.85 l=5
xt1_i c1i vss trim0 trim1 trim2 trim_bank
nca1_i x1i vcm n1i n2i n1q vcm ca1_i_model

xr1_q1 n1q r1q1 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q2 r1q1 r1q2 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q3 r1q2 r1q3 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q4 r1q3 r1q4 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q5 r1q4 r1q5 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q6 r1q5 r1q6 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q7 r1q6 r1q7 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q8 r1q7 x1q vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xc1_q1 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q2 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q3 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q4 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q5 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q6 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q7 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q8 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q9 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q10 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q11 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q12 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q13 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q14 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q15 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q16 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q17 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xc1_q18 c1q vss sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
xrs1_q n1q c1q vss sky130_fd_pr__res_high_po w=2.85 l=5
xt1_q c1q vss trim0 trim1 trim2 trim_bank
nca1_q x1q vcm n1q n2q n1i vcm ca1_q_model

* second integrators, the capacitor behind the lead resistor
xr2_i n2i x2i vss sky130_fd_pr__res_high_po w=2.85 l=216.71
xrs2_i n2i c2i vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xc2_i c2i vss sky130_fd_pr__cap_mim_m3_1 w=69.66 l=69.66
xt2_i c2i vss trim0 trim1 trim2 trim_bank
nca2_i x2i vcm n2i n1i n2q out_i ca2_i_model

xr2_q n2q x2q vss sky130_fd_pr__res_high_po w=2.85 l=216.71
xrs2_q n2q c2q vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xc2_q c2q vss sky130_fd_pr__cap_mim_m3_1 w=69.66 l=69.66
xt2_q c2q vss trim0 trim1 trim2 trim_bank
nca2_q x2q vcm n2q n1q n2i out_q ca2_q_model

* wire loads, those of the transistor filter at the same corner
cwn1i n1i vss {wire_n1i}
cwn1q n1q vss {wire_n1q}
cwn2i n2i vss {wire_n2i}
cwn2q n2q vss {wire_n2q}
cwoi out_i vss {wire_out_i}
cwoq out_q vss {wire_out_q}

* one model a ca, its outputs in the order of the instance's nodes
.model in_i_model current_amp_model rin={in_i_rin} lin={in_i_lin} a2={in_i_a2} a3={in_i_a3} urange={model_urange}
+ gain1={in_i_n1i_gain} fu1={in_i_n1i_fu} go1={in_i_n1i_go} co1={in_i_n1i_co}
.model in_q_model current_amp_model rin={in_q_rin} lin={in_q_lin} a2={in_q_a2} a3={in_q_a3} urange={model_urange}
+ gain1={in_q_n1q_gain} fu1={in_q_n1q_fu} go1={in_q_n1q_go} co1={in_q_n1q_co}
.model ca1_i_model current_amp_model rin={ca1_i_rin} lin={ca1_i_lin} a2={ca1_i_a2} a3={ca1_i_a3} urange={model_urange}
+ gain1={ca1_i_n1i_gain} fu1={ca1_i_n1i_fu} go1={ca1_i_n1i_go} co1={ca1_i_n1i_co}
+ gain2={ca1_i_n2i_gain} fu2={ca1_i_n2i_fu} go2={ca1_i_n2i_go} co2={ca1_i_n2i_co}
+ gain3={ca1_i_n1q_gain} fu3={ca1_i_n1q_fu} go3={ca1_i_n1q_go} co3={ca1_i_n1q_co}
.model ca1_q_model current_amp_model rin={ca1_q_rin} lin={ca1_q_lin} a2={ca1_q_a2} a3={ca1_q_a3} urange={model_urange}
+ gain1={ca1_q_n1q_gain} fu1={ca1_q_n1q_fu} go1={ca1_q_n1q_go} co1={ca1_q_n1q_co}
+ gain2={ca1_q_n2q_gain} fu2={ca1_q_n2q_fu} go2={ca1_q_n2q_go} co2={ca1_q_n2q_co}
+ gain3={ca1_q_n1i_gain} fu3={ca1_q_n1i_fu} go3={ca1_q_n1i_go} co3={ca1_q_n1i_co}
.model ca2_i_model current_amp_model rin={ca2_i_rin} lin={ca2_i_lin} a2={ca2_i_a2} a3={ca2_i_a3} urange={model_urange}
+ gain1={ca2_i_n2i_gain} fu1={ca2_i_n2i_fu} go1={ca2_i_n2i_go} co1={ca2_i_n2i_co}
+ gain2={ca2_i_n1i_gain} fu2={ca2_i_n1i_fu} go2={ca2_i_n1i_go} co2={ca2_i_n1i_co}
+ gain3={ca2_i_n2q_gain} fu3={ca2_i_n2q_fu} go3={ca2_i_n2q_go} co3={ca2_i_n2q_co}
+ gain4={ca2_i_out_i_gain} fu4={ca2_i_out_i_fu} go4={ca2_i_out_i_go} co4={ca2_i_out_i_co}
.model ca2_q_model current_amp_model rin={ca2_q_rin} lin={ca2_q_lin} a2={ca2_q_a2} a3={ca2_q_a3} urange={model_urange}
+ gain1={ca2_q_n2q_gain} fu1={ca2_q_n2q_fu} go1={ca2_q_n2q_go} co1={ca2_q_n2q_co}
+ gain2={ca2_q_n1q_gain} fu2={ca2_q_n1q_fu} go2={ca2_q_n1q_go} co2={ca2_q_n1q_co}
+ gain3={ca2_q_n2i_gain} fu3={ca2_q_n2i_fu} go3={ca2_q_n2i_go} co3={ca2_q_n2i_co}
+ gain4={ca2_q_out_q_gain} fu4={ca2_q_out_q_fu} go4={ca2_q_out_q_go} co4={ca2_q_out_q_co}
.ends
