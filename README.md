# cadbiquad

cadbiquad is a second-order complex bandpass filter for the low-IF receiver of a Bluetooth LE microcontroller, on SKY130 with one 1.7 to 1.9 V supply. It passes a band 1 MHz wide centred on +3 MHz and rejects the image at -3 MHz. It is a current-amplifier complex biquad: each of the I and Q paths is a loop of two integrators, and the two loops are cross-coupled with a gain of 6 so that the poles sit at +3 MHz only. Every integrator is a node with a MIM capacitor and a trim bank behind a small lead resistor, read through a res_high_po resistor into the low-impedance input of a class-AB current amplifier (CA), whose mirrored outputs return scaled copies of the current into the integrator nodes. The lead cancels most of the lag of the copies at 3 MHz, which the cross-couplings of 6 would otherwise turn into a loss of damping.

```
            in_i --> [in_i  x5] --> N1I --R--> [ca1_i] --> N1I (-0.414), N2I (+1), N1Q (+6)
            in_q --> [in_q  x5] --> N1Q --R--> [ca1_q] --> N1Q (-0.414), N2Q (+1), N1I (-6)
                                    N2I --R--> [ca2_i] --> N2I (+1), N1I (-1), N2Q (+6), out_i (+0.25)
                                    N2Q --R--> [ca2_q] --> N2Q (+1), N1Q (-1), N2I (-6), out_q (+0.25)

  bias_gen --> 2 uA to every CA and to midrail_ref      midrail_ref --> vcm (every CA's ref)
  trim[2:0] --> the four trim banks, one on each of N1I N1Q N2I N2Q
```

## Results

The table gives the worst figure over the five corners of the specification, from `signoff run signoff/cadbiquad.toml` as `.ci/run` ran it on a clean clone of commit f759023. integrator_core is simulated extracted from its drawn layout in every row, and every other block from its schematic, with each transistor written one line a finger. The last three columns come from `signoff run signoff/cadbiquad_schematic.toml` in the same run, with integrator_core from its schematic. The datasheet (doc/datasheet.rst) gives every corner, the trim table, the plots and the model. Rows marked open stand in signoff/pending with their reason.

| row | limit | tt | worst | where | status | schematic worst | where | status |
|---|---|---|---|---|---|---|---|---|
| image rejection at 3 MHz | at least 35 dB | 32.8 dB | 29.8 dB | ss_cold | open | 34.7 dB | ss_cold | open |
| -3 dB band (the project's own row) | 0.9 to 1.1 MHz | 0.818 MHz | 0.396 MHz | ss_hot | open | 0.730 MHz | ss_hot | open |
| gain at 3 MHz (the project's own row) | -1 to +1 dB | -0.85 dB | +2.72 dB | ss_hot | open | -3.28 dB | ff_cold | open |
| image rejection, 40 mismatch samples at 1.7 V | at least 30 dB | | 25.3 dB | sample 3 | open | 27.0 dB | sample 23 | open |
| image rejection at typical (stretch) | at least 40 dB | 32.8 dB | | tt only | missed | 37.5 dB | tt only | missed |
| centre frequency after trim | 2.79 to 3.21 MHz | 3.108 MHz | 2.844 MHz | ss_cold | met | 2.801 MHz | ss_hot | met |
| attenuation at +5 MHz | at least 20 dB | 23.6 dB | 20.2 dB | ff_cold | met | 19.6 dB | ff_cold | open |
| attenuation at +6 MHz (stretch) | at least 30 dB | 30.6 dB | 27.1 dB | ff_cold | missed | 26.2 dB | ff_cold | missed |
| largest trim step | at most 12% | 13.87% | 15.12% | ss_hot | open | 11.50% | ss_cold | met |
| trim cover of 3 MHz | at least 0% | 30.44% | -0.18% | ss_hot | open | -6.63% | ss_hot | open |
| input-referred noise, 2.5 to 3.5 MHz | at most 5 nA rms | 8.79 nA | 10.90 nA | ff_hot | open | 12.38 nA | ff_hot | open |
| input at 1% THD, 1.7 V | at least 5 uA peak | 0.941 uA | 0.568 uA | ss_hot | open | 0.867 uA | ss_hot | open |
| supply power, idle | at most 0.8 mW | 0.779 mW | | tt only | met | 0.779 mW | tt only | met |
| separation of a +3 MHz tone from a -3 MHz image | at least 35 dB | 32.8 dB | 29.9 dB | ss_cold | open | 34.6 dB | ss_cold | open |
| phase margin of every CA loop | at least 55 deg | 63.2 deg | 60.9 deg | ff_hot | met | 60.9 deg | ff_hot | met |
| bias current after a supply ramp | at least 1 uA | 1.97 uA | 1.35 uA | ss_cold | met | 1.35 uA | ss_cold | met |
| model against transistors, centre frequency | at most 3% | 1.17% | | tt only | met | 0.06% | tt only | met |

`signoff run signoff/cadbiquad_schematic.toml` runs the same rows and benches with integrator_core from its schematic, as the specification states the centre frequency, the attenuation at +5 MHz, the mismatch run and the noise. There the attenuation at +5 MHz fails at ff_cold, because the lead of N1, set for the lag of the drawn core, over-damps the poles at the fast corners (doc/notes/schematic-centre-and-attenuation.md). R sits 0.5% below the value that centred the codes on the drawn core, so that code 0 also centres within 7% of 3 MHz at ss_hot on the schematic.

The drawn core passes its own sign-off, `signoff run signoff/integrator_core.toml`: no DRC error, an LVS match and the core_phase_margin row, with the gate-line fingers of ca1_i and ca1_q in common centroid. The second design of the current amplifier (doc/notes/second-current-amplifier.md) brought the band from 0.21 to 0.83 MHz to 0.40 to 1.09 MHz and raised the 1% THD point from 0.08 to 0.57 uA at worst, at 0.779 mW. Its loop gain at 3 MHz is only 5 to 10 in ca1 and ca2, so the copies lag 6 to 12 degrees; the lead resistors cancel that lag near tt but not at the slow corners, where the drawn core adds lag, and the drawn non-inverting +6 of ca1_i lags the -6 of ca1_q by 2.7 degrees, which sets the image rejection. The separation transient counts on each output all that the image puts at 3 MHz, as the image rejection row does, and reads within 0.06 dB of it. The input CAs sit behind 4 kOhm from their pins, which raised the worst mismatch sample from 18.8 to 22.8 dB and the median from 27.4 to 31.2 dB in the run of commit 371b513 (doc/notes/image-rejection-mismatch.md) and costs 0.9 nA of noise at tt. The layout change of commit f759023 renumbers the extracted devices, so the 40 samples of that run draw another set of parts: worst 25.3 dB, median 30.2 dB, 18 below 30 dB. On the schematic, whose devices keep their names, the same change moved the worst sample from 26.98 to 26.95 dB and left 8 below 30 dB. Noise, the trim step and the trim cover are worse than in the first design. Every bench applies the code of the response bench at each corner (the table of codes in the datasheet). The stability bench also breaks the loop of midrail_ref, with at least 69.5 degrees of margin at every corner. The sign-off prints these rows as measured on the schematic, which is listed as a tool fault in signoff/pending: its netlists hold the extracted core.

![response at every corner](doc/response_corners.png)

The plots of the datasheet are drawn by `make plots`, here from the same run.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in_i, in_q | input | quadrature signal currents, held at vcm by the input CAs; a positive frequency has Q lagging I by 90 degrees |
| out_i, out_q | output | output currents, a quarter of the current sensed by ca2_i and ca2_q |
| vcm | output | mid-rail reference for the CAs, brought out for reference only |
| trim0, trim1, trim2 | input | static trim code, 1 at vdd; each step adds 1.08 pF to every integrator node |

No signal current may return through vcm. The source and the load of the filter return to a mid-rail of the system, because a current through vcm enters all four integrator nodes alike and converts the image into the passband.

## Blocks

| cell | content |
|---|---|
| current_amp | class-AB X stage of 1 um devices, a pfet_01v8_lvt common gate from X to gn held at ref by a replica, gp coupled to gn by a MIM capacitor with its DC from a replica, cascode biases for the non-inverting copies, degenerated bias mirrors; parameters iq (quiescent current, uA) and cac (coupling, pF) |
| ca_out_invN, ca_out_ninvN | output copies of N units (N/2 times the X stage) on the gate lines, inverting directly and non-inverting through cascodes and one more short mirror, written finger by finger by cells/output_copies.py |
| bias_gen | beta multiplier (k = 4) with a res_high_po resistor and an lvt diode start-up, seven 2 uA sinks |
| midrail_ref | res_high_po divider, MOS-capacitor filter, error amplifier around a class-AB follower, 4 kOhm and 40 pF output filter |
| trim_bank | 2, 4 and 8 units of 0.539 pF cap_mim_m3_1, each bit switched to vss by an NMOS |
| integrator_core | ca1_i and ca1_q with their R, lead, C and trim banks, drawn by layout/integrator_core.tcl from a device table that layout/devices.py writes from the schematics, the gate-line fingers of I and Q in common centroid (doc/notes/integrator-core-layout.md) |
| complex_biquad | the whole IP with estimated wire loads outside the drawn core, and 4 kOhm between each input pin and its input CA |

The operating point of every branch at ss_cold and ff_hot is in doc/headroom.rst.

![integrator core layout](doc/integrator_core_layout.png)

## Changes from the original design

The original design ran from +/-1.5 V with 1 kOhm resistors and 320 pF capacitors. This version differs as follows.

| change | reason |
|---|---|
| single 1.8 V supply with a mid-rail vcm from midrail_ref | one supply in the microcontroller |
| R = 24.83 kOhm (res_high_po, 2.85 um wide, eight segments in the drawn core), C = 9.69 pF MIM plus trim and parasitics, 18 units of 0.539 pF in the drawn core | small capacitors and drive currents; the wide poly keeps its width error out of the RC spread, and units keep the drawn pair in common centroid |
| input gain of 5, each input CA behind 4 kOhm from its pin | the gain divides the noise of every later CA and R at the input, and makes up the share of the input current that the source's 20 kOhm and 1 pF and the 4 kOhm take at 3 MHz; the 4 kOhm keeps the source's capacitance off X, so the input loop needs no compensation and its lag and the spread of that lag under mismatch stay small (doc/notes/image-rejection-mismatch.md) |
| class-AB CAs with a common-gate input, gp coupled to gn and set by a replica at DC | swing of many times the quiescent current; the two gate lines need no floating control, which a 1.7 V supply at -40 C leaves no room for (doc/notes/second-current-amplifier.md) |
| a lead resistor in series with every integrating capacitor | cancels the common lag of the copies at 3 MHz; Rs/R is fixed, so the lead angle is fixed after the trim |
| 3-bit trim of the integrating capacitors | the centre frequency spreads by about 1.9 over process, temperature and the transistors' own shift |
| constant-gm bias from the same poly as R | the CA bandwidth, and the lag that it adds, track 1/(R C) |

## Commands

On a fresh machine, two commands set up and test the project and then run the typical corner.

    bash .ci/run    # installs the tools and Python packages that are missing, then runs make test
    make            # every bench at tt

On this 8-core machine `make` took 7.5 minutes. They assume that PDK_ROOT names the folder that holds the sky130A kit, and that the `signoff` command and OpenVAF's `openvaf` are on PATH. `.ci/run` installs the rest: make, ngspice, Magic, Netgen and KLayout from the distribution's packages, and numpy, pytest and matplotlib.

    make            # every bench of signoff/cadbiquad.toml at tt, no mismatch samples, side by side up to one
                    # bench for each core: each row's figure, limit and status, then the figures no row
                    # judges; fails only when a bench did not run
    make crossings  # the shortest bench of each block at the four crossings of benches/crossings.toml
    make layout     # the drawn core, build/layout/integrator_core.gds, from layout/integrator_core.tcl in Magic
                    # with the amplifier table that layout/devices.py writes from the schematics
    make model      # the Verilog-A current amplifier, build/model/current_amp.osdi, compiled by OpenVAF
    make records    # through the model, not in CI: the trim sweep at the five corners, and at tt a THD sweep
                    # and the image spectrum from 1 to 7 MHz; tables and runs in build/records
    make test       # the measurement tests, signoff run on each configuration in signoff/, and signoff/pending
    make plots      # the datasheet plots in doc/ from the sign-off run in RUN, build/signoff/cadbiquad by default

`.ci/run` installs what these need and calls `make test` with an empty HOME.

The sign-off is the `signoff` command, a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

## Documents

- doc/datasheet.rst: the reference manual, with every corner, the trim table, the plots, the model and the unmet rows; its tables are generated by doc/tables.py from a sign-off run.
- doc/design_review.rst: the faults found in the plan and in this design, with the run that covers each.
- doc/headroom.rst: operating points at the headroom corners.
- doc/notes/: the design failures met so far, with cause and fix, or the reason that none is made yet.
- doc/notes/integrator-core-layout.md: the drawn core, its sign-off and the extracted core in the filter.
- doc/notes/finger-models.md: why every transistor is written one line a finger.
- doc/notes/behavioural-model.md: the Verilog-A model, its fit and the model bench, with the long records.
- doc/notes/trim-range.md and doc/notes/extracted-damping.md: the trim range on the drawn core, and the damping of the filter with the core extracted.
- doc/notes/separation-measurement.md: how the separation transient counts the image on each output.
- doc/notes/schematic-centre-and-attenuation.md: the rows with integrator_core on its schematic, and the attempts on the attenuation at +5 MHz there.
- doc/notes/linearity-sweep.md and doc/notes/start-up-settling.md: the linearity sweep from 0.05 uA, and the late start of the bias at ss_cold.
