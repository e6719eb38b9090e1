# Layout of the integrator core

The first integrator pair (ca1_i and ca1_q with their resistors, integrating capacitors and trim banks) is drawn by `layout/integrator_core.tcl` from the kit's device generators alone. `make layout` runs it in Magic in an empty build/layout folder and writes build/layout/integrator_core.gds, and `signoff run signoff/integrator_core.toml` signs it off as a drawn block of kind analog. The core is mirror-symmetric about a vertical axis, with the I half on the left.

![integrator core](../integrator_core_layout.png)

The picture is drawn by `$PYTHON_EXE layout/plot.py build/layout/integrator_core.gds doc/integrator_core_layout.png 700` from the built layout.

## Floorplan

From the bottom up:

| block | content | size |
|---|---|---|
| trim switches | the six NMOS switches, each under a capacitor column, with their bus of metal4 tracks above them | 18 um high |
| capacitor array | 10 columns of 8 units, the outer columns dummies | 230 by 143 um |
| node buses | n1q on metal4 and n1i on metal5, joining the metal5 tracks over the columns | 7 um |
| resistor array | both R in one generator call of 16 segments | 54 by 31 um |
| core bus | one metal3 track for each net that leaves a block, and the port labels | 10 um |
| amplifiers | ca1_i and ca1_q, mirror images, seven rows each | the rest of the height |

The whole core is 235 by 363 um, 0.085 mm2 (`signoff run signoff/integrator_core.toml`, figure integrator_core.area_um2). The dummy columns and the gaps that the MIM spacing rules ask for (1.2 um from a bottom plate to any other metal3) make it larger than the 0.06 mm2 of the plan.

## Capacitors

Every capacitor of the core is a unit of 16.26 by 16.26 um, 0.539 pF at the typical corner. The fixed part of each node is 18 units and the trim bits are 2, 4 and 8 units, so the bits ratio exactly 1:2:4. The fixed part was 17 units in the first drawing; the note on the trim range gives the reason for 18. cells/integrator_core.spice and cells/trim_bank.spice hold the same units as repeated instances. trim_bank is also used on N2I and N2Q, where it keeps its values.

| part | single device | units | typical | MIM low | MIM high |
|---|---|---|---|---|---|
| fixed | one 69.66 um device (N2 in complex_biquad), 9.747 pF | 18, 9.694 pF | -0.54% | -1.42% | +0.34% |
| bit 0 | one 23 um device, 1.072 pF | 2, 1.077 pF | +0.50% | +0.16% | +0.83% |

The figures come from the kit's model in `ngspice -b layout/values.sp`, with parameters_cap_low.spice or parameters_cap_high.spice in place of the nominal file for the corners. The unit size balances the errors of the fixed part and of bit 0 at the typical corner. The kit's edge bias moves from 0.055 to 0.245 um over its corners, and 18 small units carry more edge than one large device, so the fixed part follows the MIM corner a little more than the single device of N2.

The units of each node and bit share one centroid:

```
D F f f F F f f F D      top row
D F f f F F f f F D
D C c c C C c c C D
D F f b B A a b B D
D B b a A B b f F D
D C c c C C c c C D
D F f f F F f f F D
D F f f F F f f F D      bottom row
```

Upper case is the I node and lower case the Q node: F fixed, A, B and C bits 0 to 2, D a dummy. Columns 1, 4, 5 and 8 are I and columns 2, 3, 6 and 7 are Q, so each column carries one node on its metal5 track. Each node's 32 units fill its four columns, and every part of either node, fixed or bit, has its centroid exactly on the array's centre. (With a fixed part of 17 units each node needed one dummy, which left the fixed parts 3.7 um above the centre and 1.4 um apart.) The dummy columns give the outer node columns the same neighbours as the inner ones. Every dummy has its top plate strapped to its bottom plate on vss, and LVS drops it as a shorted device.

Bottom plates meet metal3 tracks in the gap to the right of their column, one track for each of vss and the bits present in the column, and those tracks run down to the switch bus. The top plate is contacted over only 3% of its width, with its via4 beyond the plate. Magic counts metal4 over a MIM capacitor as wiring capacitance to the bottom plate (84 aF/um2), although the capacitor's own top plate lies between the two. With the full contact the extracted netlist carried 24 fF a unit, 0.9 pF on each node.

## Resistors

Each R is eight series segments of res_high_po 2.85 by 26.12 um, interleaved as ABBA ABBA with the other path's, so that both have the same centroid and the same number of segments and bends. The seven extra contact heads add 115 Ohm each, so the segments are shorter than 217.8/8 um and the chain keeps the value of the single 217.8 um resistor of N2 in complex_biquad. The schematic carries the same eight segments. The first drawing had 25.275 um segments (24.18 kOhm); the note on the trim range gives the reason for the change.

| corner | one 217.8 um device | eight segments |
|---|---|---|
| typical, 27 C | 24.951 kOhm | -0.02% |
| low, -40 C | 20.665 kOhm | +0.17% |
| high, 85 C | 29.352 kOhm | -0.16% |

The figures come from `ngspice -b layout/values.sp` with the resistor parameter files swapped as for the capacitors. The I chain ends on the outer segments (x1i on the left, n1i on the right) and the Q chain on the next ones in. Neighbouring segments join on metal1 and the others on metal2.

## Amplifiers

The amplifier is drawn by one procedure from the table at the top of the script, typed from cells/current_amp.spice and the output copies of cells/integrator_core.spice. The schematic lists every finger as its own device, and the table gives each device's total width and its finger count, which LVS merges. Each entry names a device, the side it belongs to, its kit model, w, l, nf, its row and its nets. A change of current_amp.spice is a change of that table.

| row | devices |
|---|---|
| 0 | X stage nfet, +-6, damping and +1 output nfets |
| 1 | X stage pfet and the same outputs' pfets |
| 2, 3 | the other pfets and nfets of the amplifier |
| 4, 5 | its res_high_po resistors, as snakes of segments up to 12 um long |
| 6 | the MIM capacitor of the common-gate input and the two MOS filter capacitors |

Rows are filled from the axis outward in table order, so the X stage, the +-6 copies and the damping copies of ca1_i and ca1_q lie side by side across the axis. A device that one side lacks (the extra mirror of ca1_i's non-inverting +-6 copy) keeps its slot empty on the other side, so the two amplifiers stay mirror images.

Every device has its own guard ring. Each pin is led straight up on metal2 to a metal3 track of its net in the band above its row, and a metal4 trunk at the middle of a net's pins joins its tracks in several rows and takes the outer nets down to the core bus. The x node and the gate lines never lie on neighbouring tracks. The res_high_po guard rings and the nfet rings are the only substrate taps, all on vss.

## Verification

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no error | `signoff run signoff/integrator_core.toml` |
| LVS | 358 devices and 12 ports match | same |
| area | 85413 um2 | same |
| wiring capacitance, extracted | 2645 fF | same |
| layout fault (one trim unit on the other bank's switch) | caught by lvs | same |

These figures come from `.ci/run` on a clean clone of commit 1230721, with the fixed part of 18 units and segments of 26.12 um (note on the trim range). The core_phase_margin row, from the core bench on the extracted core (`python3 benches/core.py`, through the same run), is met at every corner:

| corner | ca1_i | ca1_q |
|---|---|---|
| tt | 85.8 deg | 85.7 deg |
| ss_cold | 87.7 deg | 81.2 deg |
| ff_hot | 92.1 deg | 92.2 deg |
| ss_hot | 86.2 deg | 86.1 deg |
| ff_cold | 85.5 deg | 85.3 deg |

Wiring capacitance of the nets that set the filter, extracted from the first drawing (before the bias devices were widened):

| net | I | Q |
|---|---|---|
| n1 | 257 fF | 260 fF |
| x1 | 32 fF | 33 fF |
| gp1 | 38 fF | 39 fF |
| gn1 | 44 fF | 44 fF |
| +6 mirror nodes of ca1_i | 33 and 35 fF | |

## The extracted core in the filter

signoff/cadbiquad.toml gives integrator_core its layout, so every row of the filter simulates the extracted core with the other blocks on their schematics. The output-copy cells are listed there with current_amp.spice as their schematic, since the flat core no longer brings them in for complex_biquad. From `signoff run signoff/cadbiquad.toml` on commit a915fb6:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| image rejection (dB) | 43.33 | 33.34 | 42.38 | 38.92 | 39.42 |
| centre frequency (MHz) | 2.948 | 3.127 | 3.003 | 2.946 | 3.185 |
| attenuation at +5 MHz (dB) | 32.26 | 34.51 | 26.02 | 37.78 | 23.25 |
| trim step (%) | 11.74 | 11.71 | 11.98 | 11.99 | 11.56 |
| trim cover (%) | 23.86 | 16.44 | 6.57 | 9.97 | -6.18 |
| separation (dB) | 38.43 | 35.42 | 50.88 | 33.71 | 49.57 |

The response bench's band is 0.47 MHz with +5.7 dB at 3 MHz at tt, 0.16 MHz with +8.0 dB at ss_cold and 0.82 MHz with +2.0 dB at ff_hot (`signoff sim` of the response bench with the same configuration in a working copy). With the core on its schematic the same cells give 0.87 MHz and +3.5 dB at tt and 0.77 MHz and +5.8 dB at ss_cold. Three causes were separated earlier by removing groups of extracted capacitors from the netlist at tt and ss_cold, with the first-cut amplifier:

- Wiring on the gate lines lags the outputs, and the lag of the +-6 couplings removes damping. It raises the centre of code 0 by about 4%, which makes the first trim step the largest.
- The wiring of n1 (2% of the node's capacitance) is not matched on n2, whose estimated load is 40 fF, so the two integrators of a path no longer share one time constant.
- With every wiring capacitor removed, the extracted transistors alone give 35.0 dB and 0.40 MHz at ss_cold. Magic extracts every finger as a device of its own, and at the slow corner the kit's models do not treat a device with nf like its fingers (the note on multi-finger devices gives the figures). The schematics are now written finger by finger.

## Design failures

| failure | cause | fix |
|---|---|---|
| the script stopped at its first box | a procedure named snap replaced Magic's command of that name, which the generators use | renamed |
| devices drawn at minimum width, LVS mismatch | Tcl divides integers as integers, so w/nf gave 0 for w=1, nf=2 | the finger width is divided as a real number |
| open vias, gate lines and resistor ends unconnected | a via centred off the 5 nm grid was drawn 0.255 um wide, under the 0.26 um minimum, and Magic wrote no cut | every centred shape snaps its centre first |
| open resistor ends | Magic does not stack via1 on mcon | the via1 sits 0.6 um above the contact |
| res_high_po lengths 0.8 to 1.7% long in LVS | a snake segment length off the 10 nm grid extracts 87.5 nm longer a segment | segment lengths are rounded to 10 nm |
| capm.2b, capm.11 and met3 spacing errors | bottom plates 1.0 um apart and tracks 0.5 um from them | 1.4 um between rows and 1.45 um from a plate to the first track |
| n1i, n1q and vss shorted | the first map put I and Q units in one column, whose single metal5 track then joined both nodes | the map was redrawn with one node a column |
| met1 notches of 15 and 30 nm | wires ended inside the pads of their own vias | wire ends are flush with the pads |
| metal3 spacing in the switch bus | stacked via pads at 0.48 um pitch on tracks 0.9 um apart | the switch bus tracks are 1.2 um apart |
| extracted filter with 0.33 MHz of bandwidth and 4.6 dB of gain at tt | 0.9 pF of plate capacitance on n1 and 80 fF on each gate line, from full top-plate contacts and tracks that ran out to trunks beside the rows | 3% contacts, trunks over the rows at the middle of their pins, and the gate lines parted from the x node; 0.71 MHz and 2.5 dB remain |

## Open points

The amplifier's matched devices are placed side by side in mirror symmetry, not interdigitated between I and Q, and the +-6 copies are not in common centroid. The rows follow the table, with no attempt to shorten the +-6 mirror nodes of ca1_i. The remaining misses of the filter rows on the extracted core point at the amplifier's damping at ss_cold and at the nf modelling above more than at the drawing.
