# Layout of the integrator core

The first integrator pair (ca1_i and ca1_q with their resistors, lead resistors, integrating capacitors and trim banks) is drawn by `layout/integrator_core.tcl` from the kit's device generators alone. `make layout` runs it in Magic in an empty build/layout folder and writes build/layout/integrator_core.gds, and `signoff run signoff/integrator_core.toml` signs it off as a drawn block of kind analog. The core is mirror-symmetric about a vertical axis, with the I half on the left.

![integrator core](../integrator_core_layout.png)

The picture is drawn by `$PYTHON_EXE layout/plot.py build/layout/integrator_core.gds doc/integrator_core_layout.png 700` from the built layout.

## Floorplan

From the bottom up:

| block | content | size |
|---|---|---|
| trim switches | the six NMOS switches, each under a capacitor column, with their bus of metal4 tracks above them | 18 um high |
| capacitor array | 10 columns of 8 units, the outer columns dummies | 230 by 143 um |
| node buses | n1q on metal4 and n1i on metal5, joining the metal5 tracks over the columns | 7 um |
| resistor array | both R in one generator call of 16 segments, with the two lead resistors beside it | 54 by 31 um |
| core bus | one metal3 track for each net that leaves a block, and the port labels | 10 um |
| amplifiers | ca1_i and ca1_q in one block of rows, their gate-line fingers interleaved about the axis | the rest of the height |

The whole core is 91236 um2 (`signoff run signoff/integrator_core.toml`, figure integrator_core.area_um2, commit 71869cc). The dummy columns and the gaps that the MIM spacing rules ask for (1.2 um from a bottom plate to any other metal3) make it larger than the 0.06 mm2 of the plan.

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

The amplifier rows are drawn from a device table that layout/devices.py writes into build/layout/devices.tcl from cells/current_amp.spice and cells/integrator_core.spice, with the parameters of each instance evaluated, so the layout follows the schematic without a typed table. `make layout` runs it before Magic. The lead resistors take their length from xrs1_i and xrs1_q in the same way.

| row | devices |
|---|---|
| n_mirror, p_mirror | the mirrors of the non-inverting copies, diode and output fingers of one mirror as one device with their drains interleaved ABBA |
| n_cascode, p_cascode | the cascodes of the non-inverting copies, each beside the copy finger whose drain it holds |
| n_matched, p_matched | every finger on gn1 and gp1 of both amplifiers: the X stages and all copies |
| n_bias, p_bias | the bias mirrors, sources, sinks and replicas, the devices on x or a gate line nearest the axis |
| resistor, capacitor | the long res_high_po of the gp replica, the coupling capacitor and the MOS bypass capacitors |

In the two matched rows the fingers of ca1_i and ca1_q are placed in pairs mirrored about the vertical axis, I and Q pairs alternating ABBA outward, so that each copy of ca1_i and its twin in ca1_q share one centroid on the axis. The +6 of ca1_i and the -6 of ca1_q, the X stages, the damping and the +1 copies are interleaved this way. The mirrors and cascodes of ca1_i's non-inverting copies have no twin in ca1_q, whose -6 is inverting.

Every device has its own guard ring. Each pin is led straight up on metal2 to a metal3 track of its net in the band above its row, and metal4 trunks join the tracks of a net. The x node and the gate lines never lie side by side.

## Verification

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no error | `signoff run signoff/integrator_core.toml` |
| LVS | match | same |
| area | 91236 um2 | same |
| core_phase_margin | met at every corner | same |
| layout fault (one trim unit on the other bank's switch) | caught by lvs | same |

These figures come from `.ci/run` on a clean clone of commit 71869cc. Wiring capacitance of the gate lines against the gate area of their devices, from the extracted netlist of the same run (ss_cold):

| net | wiring | gate area | gate capacitance, about |
|---|---|---|---|
| gp1i | 171 fF | 101 um2 | 0.85 pF |
| gp1q | 163 fF | 101 um2 | 0.85 pF |
| gn1i | 100 fF | 16.8 um2 | 0.15 pF |
| gn1q | 102 fF | 16.8 um2 | 0.15 pF |

The gp lines carry about a fifth of their devices' capacitance in wiring, which the coupling capacitor shares. The gn lines, whose nfet fingers are small, carry about two thirds, so their wiring is not small against the devices, and the long matched rows that interleave the two amplifiers are the reason. It is listed in signoff/pending as gate_line_wiring.

## The extracted core in the filter

signoff/cadbiquad.toml gives integrator_core its layout, so every row of the filter simulates the extracted core with the other blocks on their schematics. The figures of the filter with the core extracted are in the datasheet and in the note on the second current amplifier. The drawn core lowers the band at the slow corners and puts the pole of ca1_i's non-inverting +6 at 18.2 MHz against 25.9 MHz for ca1_q's -6 (model bench, tt), so image rejection is 28 to 35 dB where the schematic gives 33 to 38 dB.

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

The wiring of the gn lines, the lag of the drawn non-inverting +6 of ca1_i against ca1_q's -6, and the extra lag of the drawn core at the slow corners stand in signoff/pending.
