* cadbiquad top level

.subckt complex_biquad vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2

* bias and mid-rail
xbias vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias_gen
xmid vdd vss ib6 vcm midrail_ref

* input amplifiers, gain 5
* 4 kohm (res_high_po 2.85 by 33.5 um) between each pin and x keeps the source's 1 pf off x, so the
* input loop needs no compensation and crosses near the other amplifiers' loops; its lag at 3 mhz,
* and with it the lag's spread under mismatch, is then a third of what a 1 pf on gn gave (note on
* image rejection under mismatch). The gain of 5 makes up what the source then takes at 3 mhz
xri_i in_i xii vss sky130_fd_pr__res_high_po w=2.85 l=33.5
xin_i xii vcm ib0 vdd vss gpii gnii vcpii vcnii current_amp iq=2 cac=2
xin_i4 n1i gpii gnii vcpii vcnii vdd vss ca_out_ninv10
xri_q in_q xiq vss sky130_fd_pr__res_high_po w=2.85 l=33.5
xin_q xiq vcm ib1 vdd vss gpiq gniq vcpiq vcniq current_amp iq=2 cac=2
xin_q4 n1q gpiq gniq vcpiq vcniq vdd vss ca_out_ninv10

* first integrators
xcore vdd vss vcm ib2 ib3 n1i n1q n2i n2q trim0 trim1 trim2 integrator_core

* second integrator, i path: one resistor and one capacitor equal to the core's 8 segments and 18 units
xr2_i n2i x2i vss sky130_fd_pr__res_high_po w=2.85 l=216.71
xrs2_i n2i c2i vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xc2_i c2i vss sky130_fd_pr__cap_mim_m3_1 w=69.66 l=69.66
xt2_i c2i vss trim0 trim1 trim2 trim_bank
xca2_i x2i vcm ib4 vdd vss gp2i gn2i vcp2i vcn2i current_amp iq=3.5
xca2_i_1 n2i gp2i gn2i vcp2i vcn2i vdd vss ca_out_ninv2
xca2_i_m n1i gp2i gn2i vcp2i vcn2i vdd vss ca_out_inv2
xca2_i_6 n2q gp2i gn2i vcp2i vcn2i vdd vss ca_out_ninv12
xca2_i_o out_i gp2i gn2i vcp2i vcn2i vdd vss ca_out_ninv1 wf=0.5

* second integrator, q path
xr2_q n2q x2q vss sky130_fd_pr__res_high_po w=2.85 l=216.71
xrs2_q n2q c2q vss sky130_fd_pr__res_high_po w=2.85 l=2.5
xc2_q c2q vss sky130_fd_pr__cap_mim_m3_1 w=69.66 l=69.66
xt2_q c2q vss trim0 trim1 trim2 trim_bank
xca2_q x2q vcm ib5 vdd vss gp2q gn2q vcp2q vcn2q current_amp iq=3.5
xca2_q_1 n2q gp2q gn2q vcp2q vcn2q vdd vss ca_out_ninv2
xca2_q_m n1q gp2q gn2q vcp2q vcn2q vdd vss ca_out_inv2
xca2_q_6 n2i gp2q gn2q vcp2q vcn2q vdd vss ca_out_inv12
xca2_q_o out_q gp2q gn2q vcp2q vcn2q vdd vss ca_out_ninv1 wf=0.5

* wire loads
cwn1i n1i vss 40f
cwn1q n1q vss 40f
cwn2i n2i vss 40f
cwn2q n2q vss 40f
cwx2i x2i vss 10f
cwx2q x2q vss 10f
cwoi out_i vss 30f
cwoq out_q vss 30f
cwvcm vcm vss 50f
.ends
