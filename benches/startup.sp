startup bench, supply ramp from 0 v with every node at 0 v
.include $ROOT/cells/complex_biquad.spice

xdut vdd vss in_i in_q out_i out_q vcm trim0 trim1 trim2 complex_biquad
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/trim_search.ctl

.control
* mid-rail, every amplifier's x node, the integrator nodes and the outputs
set nodes = ( vcm in_i in_q xdut.xcore.x1i xdut.xcore.x1q xdut.x2i xdut.x2q xdut.n1i xdut.n1q xdut.n2i xdut.n2q out_i out_q )
save vcm in_i in_q xdut.xcore.x1i xdut.xcore.x1q xdut.x2i xdut.x2q xdut.n1i xdut.n1q xdut.n2i xdut.n2q out_i out_q @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]

* operating point at the applied code
op
set opplot = $curplot
let count = 0
foreach node $nodes
  let count = count + 1
end
let opvalues = vector(count)
let index = 0
foreach node $nodes
  let opvalues[index] = v($node)
  let index = index + 1
end

tran 10n 22u uic
let reference = @m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
meas tran ibias find reference at=22u
let ibias_ua = abs(ibias) * 1e6
echo "ibias_ua = $&ibias_ua"

* largest departure from the operating point 20 us after the ramp
let worst = -1
let index = 0
foreach node $nodes
  let last = length(v($node)) - 1
  let departure = abs(v($node)[last] - {$opplot}.opvalues[index])
  echo "departure of $node $&departure"
  if departure > worst
    let worst = departure
  end
  let index = index + 1
end
let startup_offset_mv = 1e3 * worst
echo "startup_offset_mv = $&startup_offset_mv"
.endc
.end
