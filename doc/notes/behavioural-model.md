# Behavioural model

The behavioural view of the filter is complex_biquad_model (model/complex_biquad_model.spice). It has the pins of complex_biquad, the kit's res_high_po resistors, cap_mim_m3_1 capacitors and trim_bank cells of the transistor filter, and a Verilog-A current amplifier (model/current_amp.va, compiled by OpenVAF and loaded by ngspice with `pre_osdi`) in place of each of the six CAs. No bias or mid-rail block is modelled: vcm is a source at the transistor filter's operating point of the same corner.

## The current amplifier

The model has the X node and its reference, and four outputs. An output that a CA does not use is tied to the reference with a gain of 0. With u the current into X,

| block | equation |
|---|---|
| x node | V(X) - V(ref) = rin u + lin du/dt |
| class-AB law | d = u + a2 w^2 + a3 w^3, w = urange tanh(u / urange) |
| copy k | y_k + (dy_k/dt) / (2 pi fu_k) = d |
| output k | current into its node = gain_k y_k - go_k v_k - co_k dv_k/dt, v_k = V(out_k) - V(ref) |

| parameter | meaning | from |
|---|---|---|
| rin, lin | series resistance and inductance of X | V(X)/u at 3 MHz |
| gain_k, fu_k | current gain and pole of copy k, the pole being the loop's unity-gain frequency | magnitude and phase of the copy current over u at 3 MHz |
| go_k, co_k | output conductance and capacitance | current of copy k with 1 V ac on its drain and no input |
| a2, a3 | second- and third-order terms | harmonics of the largest copy at u = 2, 5 and 20 uA peak |
| urange | range of the terms, 20 uA | largest fitted amplitude |

A gain is positive when the copy returns u into its node, so the non-inverting copies (+1, +6, +4, +0.25) read positive and the inverting ones (-0.414, -1, -6) negative, as in the gain table of the architecture. Each copy has its own pole, so the model carries the lag difference between the +6 copy, which has one more mirror, and the -6 copy. X is inductive at 3 MHz (ca2: 1058 + j425 Ohm), so rin alone would lose the lead of u on every integrator node, and lin is a parameter too.

The terms a2 and a3 are a fit, not a device law. The second harmonic of the largest copy is taken as gain a2 u^2 / 2 and the third as gain a3 u^3 / 4, in phase with its fundamental, by least squares over the three amplitudes. They act on u bounded at 20 uA by a tanh. Unbounded, a fitted cubic folds back at some tens of microamperes and the operating point finds a second root: at ff_cold seven of the eight codes gave a flat response 38 dB down. Below 20 uA the bounded law equals the polynomial to third order. The bench fails when the fitted terms could make the law fall inside that range.

A DC run at tt checks the signs: ca2_i in its bench, between -0.1 and +0.1 V of drive on its resistor, against one model CA with the fitted parameters at +0.1 V.

| copy | transistors | model |
|---|---|---|
| to N2I | +1.032 | +1.040 |
| to N1I | -0.994 | -0.987 |
| to N2Q | +5.856 | +5.928 |
| to out_i | +0.286 | +0.296 |

## Model bench

`signoff sim signoff/cadbiquad.toml model --corner C` runs model/bench.py at corner C. In one run it:

1. compiles the model into its own folder,
2. runs each of the six CAs alone in the bench of the ca bench (note on the current-amplifier bench), with its real bias, mid-rail and output copies: an ac run for X and the copies, one ac run a copy for its output admittance, and three transients at the lower of the corner's supply and 1.7 V for the harmonics,
3. runs the transistor filter through the trim search of the response bench and keeps the code nearest 3 MHz, the centre of every code (the midpoint of the outer -3 dB edges of out_i for a +3 MHz input), and v(vcm),
4. runs one more ac point at 3 MHz at that code, with ammeters at X and in every output of the core's ca1_i and ca1_q,
5. runs the model filter at all eight codes.

The core's amplifiers are probed in place because the drawn core arrives flat and extracted. Its wiring (45 to 48 fF on each gate line, 33 and 35 fF on the two mirror nodes of the +6 copy) lowers ca1's poles by a third at tt, which the schematic does not show. There the devices of each copy are found by the net that gates them and the node that they drive. Gain and pole come from the copy current in the running filter, corrected by the output admittance of the amplifier alone, and rin and lin from X. Output admittance and harmonics of ca1 still come from its schematic bench. Each wire load of the model (N1, N2, out_i, out_q) is the sum of the capacitors on that node in complex_biquad and in the core as the run holds it, 300 fF on N1 with the extracted core. A coupling capacitor between N1I and N1Q (12 fF) counts on both nodes as if grounded.

The bench prints fc_error_pct (the size of the model's error against the transistors at the transistor's code, which the row bounds), fc_error_signed_pct (the same with its sign), fc_mhz, fc_model_mhz, the centres of every code from both, and every fitted parameter in the units of its name. It fails on any ngspice error, a missing or unreadable output, a failed meas in the trim search, a copy that leads, a capacitive X or a folding law.

## Results

At tt with the extracted core, code 3 (`signoff sim signoff/cadbiquad.toml model --corner tt` with the cells of commit efc6781):

| figure | value |
|---|---|
| fc_mhz (transistors) | 2.9793 |
| fc_model_mhz | 2.9451 |
| fc_error_pct (fc_error_signed_pct) | 1.15 (-1.15) |
| ca1_i +6 (N1Q), in place | 5.967, fu 43.9 MHz |
| ca1_q -6 (N1I), in place | -5.931, fu 56.1 MHz |
| ca1_i +6 (N1Q), schematic bench | 5.960, fu 65.9 MHz |

With the schematic core (`--schematic`), where the same in-place probe and the bench alone agree within 0.1% in gain and 1.5% in pole, the model is within 0.4% of the transistors at every code (+0.27% at code 2, the code chosen). With the extracted core, the model fitted on the schematic core alone was 4.4% low. The rest of the error at tt is in the damping. The model's band is 0.57 MHz at code 3 against 0.47 MHz on transistors, and its lower edge lies lower.

`make records` runs the bench at the five corners and, from the tt run, a THD sweep and the image spectrum through the model. Its tables are in build/records. From one run of that target, with the cells of commit efc6781:

| corner | code | transistors (MHz) | model (MHz) | error |
|---|---|---|---|---|
| tt | 3 | 2.9793 | 2.9451 | -1.15% |
| ss_cold | 1 | 2.8749 | 2.9619 | +3.03% |
| ff_hot | 5 | 3.0166 | 3.0096 | -0.23% |
| ss_hot | 0 | 3.0175 | 3.0245 | +0.23% |
| ff_cold | 7 | 2.9815 | 2.9898 | +0.28% |

The trim-code sweep of the same run, model against transistors (MHz), each corner fitted at its own corner:

| code | tt model / transistor (MHz) | ss_cold model / transistor (MHz) | ff_hot model / transistor (MHz) | ss_hot model / transistor (MHz) | ff_cold model / transistor (MHz) |
|---|---|---|---|---|---|
| 0 | 4.0694 / 4.0583 | 3.2873 / 3.2026 | 4.9198 / 4.9199 | 3.0245 / 3.0175 | 5.6447 / 5.6213 |
| 1 | 3.6417 / 3.6416 | 2.9619 / 2.8749 | 4.3514 / 4.3976 | 2.7025 / 2.7018 | 5.0593 / 5.0517 |
| 2 | 3.2753 / 3.2900 | 2.6898 / 2.5981 | 3.8779 / 3.9538 | 2.4269 / 2.4356 | 4.5596 / 4.5709 |
| 3 | 2.9451 / 2.9793 | 2.4594 / 2.3559 | 3.5281 / 3.5619 | 2.1825 / 2.1974 | 4.1141 / 4.1501 |
| 4 | 2.6726 / 2.6938 | 2.2622 / 2.1253 | 3.2464 / 3.2602 | 1.9853 / 1.9881 | 3.7305 / 3.7641 |
| 5 | 2.4645 / 2.4707 | 2.0913 / 1.9382 | 3.0096 / 3.0166 | 1.8308 / 1.8288 | 3.4368 / 3.4466 |
| 6 | 2.2921 / 2.2908 | 1.9420 / 1.7948 | 2.8063 / 2.8085 | 1.7023 / 1.6975 | 3.1958 / 3.1920 |
| 7 | 2.1442 / 2.1404 | 1.8105 / 1.6763 | 2.6294 / 2.6294 | 1.5921 / 1.5865 | 2.9898 / 2.9815 |

At ss_cold the model is 2.6 to 8.0% high over the codes, worst at code 7. That is the corner where the damping of the extracted core collapses (note on the damping of the extracted core), and a single pole at 3 MHz for each copy does not follow it.

The THD sweep is a +3 MHz quadrature tone at code 3, 8 us a run:

| input (uA peak) | 0.5 | 1 | 2 | 4 | 5 | 6 | 8 | 10 | 13 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|
| THD (%) | 0.37 | 0.71 | 1.22 | 1.42 | 1.29 | 1.13 | 0.85 | 0.66 | 0.50 | 0.41 |

It reaches 1% at 1.55 uA. The transistor filter has 1.31% already at 0.5 uA at tt (linearity bench), because the lag of its CAs falls as the signal grows (note on the loop of the current amplifier), which the model does not have. Above 4 uA of input ca2 senses more than 16 uA, the terms saturate at their range, and the falling THD there is the bound, not the filter. The sweep is therefore a check of the fitted terms below 4 uA, not a linearity figure.

The image spectrum at code 3 (response to a quadrature input of either sense, dB re 1 V/A on out_i, and the smaller of the I and Q ratios):

| MHz | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 | 3.5 | 4.0 | 4.5 | 5.0 | 5.5 | 6.0 | 6.5 | 7.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| +f | 44.3 | 50.1 | 58.4 | 67.5 | 71.1 | 60.4 | 50.9 | 44.8 | 40.3 | 36.8 | 33.9 | 31.4 | 29.3 |
| -f | 31.3 | 29.2 | 27.4 | 24.3 | 24.1 | 23.4 | 21.4 | 20.0 | 18.9 | 17.8 | 16.8 | 15.9 | 15.0 |
| IRR (dB) | 13.1 | 20.9 | 31.1 | 41.1 | 46.8 | 37.0 | 29.4 | 24.8 | 21.5 | 19.0 | 17.1 | 15.5 | 14.2 |

The model has no mismatch, so its image rejection at 3 MHz (46.8 dB) is that of the gain errors and lags of the fitted copies alone.
