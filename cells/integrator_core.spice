* first integrator pair, the block that is drawn

.subckt integrator_core vdd vss vcm ib_i ib_q n1i n1q n2i n2q trim0 trim1 trim2

* i path
* r as eight segments interleaved with the other path's, 24.83 kohm at tt with the fixed part
* at 18 units (note on the trim range). r sits 0.5% below the value that centred the codes on
* the drawn core, so that code 0 also centres within 7% of 3 mhz at ss_hot with the core on its
* schematic (note on the schematic centre and attenuation); 25.99 um a segment, as the seven
* added contact heads make the chain equal to the second integrator's one 216.71 um resistor
xr1_i1 n1i r1i1 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i2 r1i1 r1i2 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i3 r1i2 r1i3 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i4 r1i3 r1i4 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i5 r1i4 r1i5 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i6 r1i5 r1i6 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i7 r1i6 r1i7 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_i r1i7 x1i vss sky130_fd_pr__res_high_po w=2.85 l=25.99
* 18 units of the capacitor array: each trim bit's first step is then 2/18 of the fixed part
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
xca1_i x1i vcm ib_i vdd vss gp1i gn1i vcp1i vcn1i current_amp iq=2
xca1_i_d n1i gp1i gn1i vcp1i vcn1i vdd vss ca_out_inv1 wf=0.828
xca1_i_1 n2i gp1i gn1i vcp1i vcn1i vdd vss ca_out_ninv2
xca1_i_6 n1q gp1i gn1i vcp1i vcn1i vdd vss ca_out_ninv12

* q path
* r as eight segments interleaved with the other path's, 24.83 kohm at tt with the fixed part
* at 18 units (note on the trim range). r sits 0.5% below the value that centred the codes on
* the drawn core, so that code 0 also centres within 7% of 3 mhz at ss_hot with the core on its
* schematic (note on the schematic centre and attenuation); 25.99 um a segment, as the seven
* added contact heads make the chain equal to the second integrator's one 216.71 um resistor
xr1_q1 n1q r1q1 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q2 r1q1 r1q2 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q3 r1q2 r1q3 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q4 r1q3 r1q4 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q5 r1q4 r1q5 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q6 r1q5 r1q6 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q7 r1q6 r1q7 vss sky130_fd_pr__res_high_po w=2.85 l=25.99
xr1_q r1q7 x1q vss sky130_fd_pr__res_high_po w=2.85 l=25.99
* 18 units of the capacitor array: each trim bit's first step is then 2/18 of the fixed part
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
xca1_q x1q vcm ib_q vdd vss gp1q gn1q vcp1q vcn1q current_amp iq=2
xca1_q_d n1q gp1q gn1q vcp1q vcn1q vdd vss ca_out_inv1 wf=0.828
xca1_q_1 n2q gp1q gn1q vcp1q vcn1q vdd vss ca_out_ninv2
xca1_q_6 n1i gp1q gn1q vcp1q vcn1q vdd vss ca_out_inv12
.ends
