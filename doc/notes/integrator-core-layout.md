# Layout of the integrator core

The first integrator pair (ca1_i and ca1_q with their resistors, lead resistors, integrating capacitors and trim banks) is drawn by `layout/integrator_core.tcl` from the kit's device generators alone. The amplifier part of the drawing is not typed. `layout/devices.py` reads cells/integrator_core.spice and cells/current_amp.spice, evaluates each device's size with the parameters of its instance, and writes build/layout/devices.tcl, which the script sources. `make layout` runs both in an empty build/layout folder and writes build/layout/integrator_core.gds, and `signoff run signoff/integrator_core.toml` signs it off as a drawn block of kind analog. The I half of the core is on the left of a vertical axis and the Q half on the right, and the gate-line devices of the two amplifiers are interleaved across that axis.

![integrator core](../integrator_core_layout.png)

The picture is drawn by `$PYTHON_EXE layout/plot.py build/layout/integrator_core.gds doc/integrator_core_layout.png 700` from the built layout.

## Floorplan

From the bottom up:

| block | content | size |
|---|---|---|
| trim switches | the six NMOS switches, each under a capacitor column, with their bus of metal4 tracks above them | 18 um high |
| capacitor array | 10 columns of 8 units, the outer columns dummies | 230 by 143 um |
| node buses | c1q on metal4 and c1i on metal5, joining the metal5 tracks over the columns | 7 um |
| resistor array | both R in one generator call of 16 segments, and the two lead resistors beside it | 54 by 31 um, leads at 36 um from the axis |
| core bus | one metal3 track for each net that leaves a block, and the port labels | 10 um |
| amplifiers | ca1_i and ca1_q in ten shared rows | 227 by 176 um |

The whole core is 235 by 388 um, 0.091 mm2 (figure integrator_core.area_um2). The dummy columns and the gaps that the MIM spacing rules ask for (1.2 um from a bottom plate to any other metal3) make it larger than the 0.06 mm2 of the plan. The core with the first amplifier was 363 um high. The top row of the amplifiers alone, with the 4 pF capacitor and the 1500 um gp resistor of each side, is 48 um high.

## Capacitors

Every capacitor of the integrator nodes is a unit of 16.26 by 16.26 um, 0.539 pF at the typical corner. The fixed part of each node is 18 units and the trim bits are 2, 4 and 8 units, so the bits ratio exactly 1:2:4. The fixed part was 17 units in the first drawing; the note on the trim range gives the reason for 18. cells/integrator_core.spice and cells/trim_bank.spice hold the same units as repeated instances. trim_bank is also used on N2I and N2Q, where it keeps its values.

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

Each R is eight series segments of res_high_po 2.85 by 25.99 um, interleaved as ABBA ABBA with the other path's, so that both have the same centroid and the same number of segments and bends. The seven extra contact heads add 115 Ohm each, so the segments are shorter than 216.71/8 um and the chain keeps the value of the single 216.71 um resistor of N2 in complex_biquad. The schematic carries the same eight segments. The first drawing had 25.275 um segments (24.18 kOhm); the notes on the trim range and on the schematic centre and attenuation give the reasons for the changes.

| corner | one 216.71 um device | eight segments |
|---|---|---|
| typical, 27 C | 24.827 kOhm | +0.01% |
| low, -40 C | 20.562 kOhm | +0.19% |
| high, 85 C | 29.206 kOhm | -0.14% |

The figures come from `ngspice -b layout/values.sp` with the resistor parameter files swapped as for the capacitors. The I chain ends on the outer segments (x1i on the left, n1i on the right) and the Q chain on the next ones in. Neighbouring segments join on metal1 and the others on metal2.

The capacitor array sits on nodes c1i and c1q, and each node reaches its integrator node through its lead resistor xrs1_i or xrs1_q (res_high_po 2.85 um wide). The two lead resistors stand 36 um left and right of the axis beside the resistor array. The c1i riser comes up on metal5 and the c1q riser on metal4 from their node buses, and the resistors' other ends go up on metal2 to n1i and n1q on the core bus. Their length is read from cells/integrator_core.spice.

## Amplifiers

`layout/devices.py` flattens xca1_i, xca1_q and their output copies into one table. Parallel fingers of a bias device become one multi-finger device, since LVS merges them again. Every other device keeps its own line, each with its kit model, w, l, finger count, nets, row and place. The rows run from the core bus up:

| row | devices | layout |
|---|---|---|
| n_mirror | nfet mirrors of the non-inverting copies (xna, xnb) | one device a copy, centred |
| n_cascode | nfet cascodes xnc of the non-inverting copies | each over its gn finger |
| n_matched | every nfet on gn1i or gn1q, 34 fingers | interleaved across the axis |
| p_matched | every pfet on gp1i or gp1q, 34 fingers | interleaved across the axis |
| p_cascode | pfet cascodes xpc of the non-inverting copies | each over its gp finger |
| p_mirror | pfet mirrors of the non-inverting copies (xpa, xpb) | one device a copy, centred |
| n_bias, p_bias | the other transistors of current_amp | I to the left, Q to the right, in mirrored slots |
| resistor | the bias resistors of current_amp | as n_bias |
| capacitor | xcac, xrb and the MOS capacitors xcbp and xcbn | as n_bias |

In the two matched rows every finger is a device of its own. Each copy tag pairs the fingers of I with those of Q: the X stage (x, xp0 and xn0), the +1 copies to N2 (1), the damping copies (d) and the +-6 couplings (6, ca1_i's non-inverting ninv12 against ca1_q's inverting inv12). A tag's fingers take places mirrored about the axis, two at a time, with I and Q pairs alternating ABBA, so the I and Q fingers of every tag with an even count share one centroid on the axis. From left to right, both rows read

```
6I 6Q 6Q 6I 6I 6Q 6Q 6I 6I 6Q 6Q 6I 1I 1Q xQ xI dI dQ xI xQ 1Q 1I 6I 6Q 6Q 6I 6I 6Q 6Q 6I 6I 6Q 6Q 6I
```

The damping copies have one finger each side, so they sit on either side of the axis, one finger pitch (4.43 um) apart. The nfet and pfet of one unit stand in the same column, and each cascode of a non-inverting copy stands over the finger that feeds it. The diode and output fingers of each mirror are one multi-finger device whose drain strips alternate ABBA, so the +6 mirror of ca1_i (12 and 12 fingers) is in common centroid too. The bias devices, resistors and capacitors are not interleaved. Each side's device of a slot faces its counterpart across the axis, those on the x node or a gate line nearest to it.

The kit's rules allow no capm wider than 40 um in both directions (capm.6), so the 44.72 um square xcac (cac = 4) is drawn as two strips of 22.36 by 44.72 um, which LVS adds up by area. The kit's model widens every plate edge (by 0.15 um at the typical corner), and the two strips have one more pair of long edges than the single plate, so they give 0.33% more capacitance at the typical corner (0.12% and 0.54% at the MIM corners). The long gp resistor xrb is a snake of 38 segments of 39.46 um, as tall as the capacitor beside it.

Every device has its own guard ring. Each pin is led straight up on metal2 to a metal3 track of its net in the band above its row. Tracks of nets whose spans part share a level. A metal4 trunk at the middle of a net's pins joins its tracks in several bands and takes the outer nets down to the core bus, clear of the capacitors. The x nodes, the gate lines, the mirror nodes of the copies and the copies' outputs never lie on neighbouring levels over the same stretch, and their trunks keep 2.5 um apart. The res_high_po guard rings and the nfet rings are the only substrate taps, all on vss.

## Gate lines

Wiring capacitance of each matched gate line in the extracted netlist, against the gate capacitance of the devices that the line drives (Cox W L, with toxe 4.23 nm for pfet_01v8_lvt and 4.148 nm for nfet_01v8_lvt):

| line | wiring | of which to the other line of its amplifier | gates | gate area |
|---|---|---|---|---|
| gp1i | 170.8 fF | 20.4 fF | 824.2 fF | 100.97 um2 of pfet |
| gp1q | 162.6 fF | 20.5 fF | 824.2 fF | 100.97 um2 of pfet |
| gn1i | 100.3 fF | 20.4 fF | 140.1 fF | 16.83 um2 of nfet |
| gn1q | 102.1 fF | 20.5 fF | 140.1 fF | 16.83 um2 of nfet |

The wiring is a fifth of the gate capacitance on gp and seven tenths on gn, so on gn it is not small against the devices. It stands in signoff/pending as gate_line_wiring. Three parts are fixed by the devices and not by the routing, as single devices extracted on their own show. The bottom plate of xcac puts 43 fF from gp to the substrate. Its top contact over the plate puts 17 fF between gn and gp, in parallel with the 4 pF of xcac. Each finger's gate contacts and their metal1 frame add 1.2 fF (1/1 nfet) or 2.5 fF (6/1 pfet), 20 fF on gn and 42 fF on gp. The rest comes mostly from the 142 um track of each line along its matched row. The lines of I and Q couple by 7 to 8 fF (gn1i to gn1q, gp1i to gp1q).

Other nets that set the filter:

| net | I | Q |
|---|---|---|
| x1 | 38.2 fF | 39.6 fF |
| n1 | 116.0 fF | 52.2 fF |

n1i is larger because it collects the twelve fingers of ca1_q's -6 copy across the matched rows.

## Verification

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no error |
| LVS | 170 devices after merging, and 12 ports, match uniquely |
| area | 91236 um2 |
| wiring capacitance, extracted | 2848 fF |
| layout fault (one trim unit on the other bank's switch) | caught by lvs |
| core_phase_margin | met, 83.4 deg at the worst |

The figures come from `signoff run signoff/integrator_core.toml` (SIGNOFF PASS) on the cells and layout of commit 71869cc, and `.ci/run` on a clean clone of that commit gave the same area and gate-line wiring. The core bench, which breaks each amplifier's loop inside the extracted core, gives:

| corner | code | ca1_i | ca1_q |
|---|---|---|---|
| tt | 2 | 83.9 deg | 85.4 deg |
| ss_cold | 1 | 84.8 deg | 85.3 deg |
| ff_hot | 5 | 84.2 deg | 85.2 deg |
| ss_hot | 0 | 83.4 deg | 85.3 deg |
| ff_cold | 6 | 85.0 deg | 86.1 deg |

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
| extracted filter with 0.33 MHz of bandwidth and 4.6 dB of gain at tt | 0.9 pF of plate capacitance on n1 and 80 fF on each gate line, from full top-plate contacts and tracks that ran out to trunks beside the rows | 3% contacts, trunks over the rows at the middle of their pins, and the gate lines parted from the x node |
| xcac drawn 30 um square, gate lines split in LVS | the kit's generator clamps a MIM to 30 um unless told its own wmax and lmax | each strip is given wmax and lmax of its own size |
| capm.2b_a and capm.11 over the amplifier capacitors | tracks of the band above 1.0 um from the capacitor's edge, under 1.34 um from capm | 1.0 um more margin above and below an amplifier capacitor |
| met3.6 at the lead resistors | a via2 on a via3 leaves 0.16 um2 of metal3 | a metal3 pad of 0.4 by 0.7 um at the landing |
| 35 fF between n1i and n1q, for 3 fF less on each gate line | xcac and its neighbours moved next to the matched rows, so every outer trunk had to pass the capacitors far out, side by side | the capacitors went back to the top row, which no trunk crosses |
| gp1q 18 fF to n1i | the -6 copy's output track ran beside its own gate line | the copies' outputs are kept apart like the gate lines |

## Open points

The bias devices, resistors and capacitors of the two amplifiers face each other across the axis and are not interleaved. The damping copies have one finger a side and are one pitch apart rather than on one centroid. Every device keeps its own guard ring, so the matched rows are 150 um long, and the gate frames carry a fifth of gn's wiring and a quarter of gp's. Pairs of a side's +-6 fingers in one two-finger device (drain, source, drain) would shorten the rows by about a quarter. The cells of cells/current_amp.spice draw xcac as one 44.72 um square, which the kit's rules do not allow, so the drawn core carries two strips. The wiring of the gn lines, the lag of the drawn non-inverting +6 of ca1_i against ca1_q's -6, and the extra lag of the drawn core at the slow corners stand in signoff/pending.
