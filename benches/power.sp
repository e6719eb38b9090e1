power bench, idle supply from a transient
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd}
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/trim_search.ctl

.control
save vdd vdd#branch
tran 5n 6u
let supply_power = -i(vdd) * v(vdd)
meas tran idle avg supply_power from=4u to=6u
let power_mw = idle * 1e3
echo "power_mw = $&power_mw"
.endc
.end
