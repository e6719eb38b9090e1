* first integrator pair, the block that is drawn

.subckt integrator_core vdd vss vcm ib_i ib_q n1i n1q n2i n2q trim0 trim1 trim2

* i path
xr1_i n1i x1i vss sky130_fd_pr__res_high_po w=2.85 l=211
xc1_i n1i vss sky130_fd_pr__cap_mim_m3_1 w=67.7 l=67.7
xt1_i n1i vss trim0 trim1 trim2 trim_bank
xca1_i x1i vcm ib_i vdd vss gp1i gn1i current_amp cg=1
xca1_i_d n1i gp1i gn1i vdd vss ca_out_inv nf=1 wf=0.828
xca1_i_1 n2i gp1i gn1i vdd vss ca_out_ninv nf=2
* the non-inverting copy is 6% narrow to match the inverting one
xca1_i_6 n1q gp1i gn1i vdd vss ca_out_ninv nf=12 wf=0.94

* q path
xr1_q n1q x1q vss sky130_fd_pr__res_high_po w=2.85 l=211
xc1_q n1q vss sky130_fd_pr__cap_mim_m3_1 w=67.7 l=67.7
xt1_q n1q vss trim0 trim1 trim2 trim_bank
xca1_q x1q vcm ib_q vdd vss gp1q gn1q current_amp cg=1
xca1_q_d n1q gp1q gn1q vdd vss ca_out_inv nf=1 wf=0.828
xca1_q_1 n2q gp1q gn1q vdd vss ca_out_ninv nf=2
xca1_q_6 n1i gp1q gn1q vdd vss ca_out_inv nf=12

* wire loads until drawn
cw1i x1i vss 10f
cw1q x1q vss 10f
.ends
