capacitor units and resistor segments of the drawn core against the second integrator's single devices
* ngspice -b layout/values.sp in the project's root. Other corners take parameters_cap_low.spice,
* parameters_res_high.spice and so on in place of the nominal files, and a .temp line.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice

* single devices: the 69.66 um fixed capacitor and 216.71 um resistor of n2 in complex_biquad,
* and the first cut's bit 0 of one 23 um device
xfixed_old fixed_old 0 sky130_fd_pr__cap_mim_m3_1 w=69.66 l=69.66
xbit_old bit_old 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xr_old r_old 0 0 sky130_fd_pr__res_high_po w=2.85 l=216.71
vfixed_old fixed_old 0 dc 0 ac 1
vbit_old bit_old 0 dc 0 ac 1
vr_old r_old 0 dc 1

* drawn core: units of 16.26 um, 18 for the fixed part and 2 for bit 0, and eight 25.99 um segments
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=16.26 l=16.26
vunit unit 0 dc 0 ac 1
xr1 r0 r1 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr4 r3 r4 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr5 r4 r5 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr6 r5 r6 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr7 r6 r7 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
xr8 r7 0 0 sky130_fd_pr__res_high_po w=2.85 l=25.99
vr_new r0 0 dc 1

.control
op
let r_old_kohm = 1e-3 / abs(i(vr_old))
let r_new_kohm = 1e-3 / abs(i(vr_new))
let r_change_pct = 100 * (r_new_kohm / r_old_kohm - 1)
print r_old_kohm r_new_kohm r_change_pct
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let fixed_old_pf = 1e12 * abs(i(vfixed_old)) / omega
let fixed_new_pf = 18e12 * abs(i(vunit)) / omega
let bit_old_pf = 1e12 * abs(i(vbit_old)) / omega
let bit_new_pf = 2e12 * abs(i(vunit)) / omega
let fixed_change_pct = 100 * (fixed_new_pf / fixed_old_pf - 1)
let bit_change_pct = 100 * (bit_new_pf / bit_old_pf - 1)
print fixed_old_pf fixed_new_pf fixed_change_pct
print bit_old_pf bit_new_pf bit_change_pct
.endc
.end
