# Current-amplifier bench

The ca bench measures each kind of current amplifier (CA) alone, as it sits in the filter, so that a change to current_amp can be judged before the whole filter is run. It is a command bench (`benches/ca.py`) and no row of the specification reads it. Run it at one corner with

    signoff sim signoff/cadbiquad.toml ca --corner tt

It takes about 40 s a corner on one core. Each of in_i, ca1_i, ca2_i, ca1_q and ca2_q gets its own ngspice deck, built from the netlist that signoff supplies, and in_q is left out as the twin of in_i.

## Fixture

The bench copies the CA instance with its parameters, and every element whose terminals include one of the CA's gate lines (every connection after in, ref, ibias, vdd and vss), from the subcircuit that holds the CA up to the top level. Elements with one other terminal are output copies, and elements with none, such as the gate-line capacitors of the input CAs, are kept as they are. The copy list therefore follows the schematic, and a copy with two outputs or an output on a node the bench does not know stops the bench.

| part | in the bench |
|---|---|
| input of ca1 and ca2 | the res_high_po segments from the integrator node into X, as in the filter, driven from the bench's mid-rail (vdd/2) by a voltage source |
| input of in_i | the specification's source, a current into 20 kOhm and 1 pF to mid-rail, with the resistor noiseless |
| sensed current u | a 0 V source between the resistor (or the source) and X |
| bias and ref | bias_gen and midrail_ref, wired as at the top level, with the spare bias outputs on vdd |
| copy into N1 or N2 | held at vdd/2 for the small-signal runs, and at vdd/2 plus a 3 MHz sine of u times 24 kOhm for the large-signal runs |
| copy into out_i or out_q | the specification's load, 2 kOhm and 0.5 pF to mid-rail |
| loop probe | Tian's probe between X and the drains of xp0 and xn0, inserted as in the stability bench |

The drain phases come from the ideal linear model of the filter's gain table at the upper band edge (3.5 MHz), where all four integrator nodes swing alike. There N1 leads N2 by 90 degrees, Q lags I by 90 degrees, and N1 is in phase with the input current of its path. Each drain gets the phase of its node less the phase of the node that feeds the CA's own resistor.

| node | n2i | n1i | n2q | n1q | in_i | in_q |
|---|---|---|---|---|---|---|
| phase (degrees) | 0 | 90 | -90 | 0 | 90 | 0 |

## Figures

Each figure name starts with the CA's name and, for a copy, the node that the copy drives (for example `ca2_i_n2q_gain` for the +6 copy of ca2_i). Small-signal figures are at the corner's supply, and the harmonics at the lower of the corner's supply and 1.7 V, which the bench prints as `hd_vdd_v`.

| figure | meaning |
|---|---|
| zx_ohm | \|V(X)/u\| at 3 MHz |
| loop_gain | \|T\| of the CA's own loop at 3 MHz, from the probe |
| pm_deg | phase margin where \|T\| last falls through 1 |
| x_noise_pa | X-referred noise current density at 3 MHz in pA/rtHz |
| NODE_gain, NODE_phase_deg | copy current over u at 3 MHz, the phase between -90 and 270 degrees (an inverting copy reads near 180) |
| NODE_hd2_pct_Aua, NODE_hd3_pct_Aua | second and third harmonic of the copy current at u = A uA peak (2, 5 and 20) |
| u_hd2_pct_Aua, u_hd3_pct_Aua | the same for u itself |
| ca1_p6_m6_pct, ca2_p6_m6_pct | large-signal gain of the +6 copy of the I CA over that of the -6 copy of the Q CA at u = 20 uA |

The res_high_po subcircuit of the kit has no noise switch, so the X-referred noise is taken from `.noise` with per-device contributions. The output noise of the largest copy is read through a current-controlled source, the contributions of the resistor segments at X and of that copy's own devices are taken out in quadrature, and the rest is divided by the copy's gain. The bench fails when the contributions do not add up to the total. The figure includes the noise of bias_gen and midrail_ref as it reaches X.

The drive amplitude of each large-signal run is set from the small-signal current, so u reaches the named amplitude within a few percent (the bench notes any run that is more than 20% off). A run settles for 6 us, and 12 periods are read by a DFT on a grid locked to 3 MHz. The bench fails when the fundamental of any current moves by more than 0.2% between the two halves of the window.

## Mismatch

    signoff sim -j 2 signoff/cadbiquad.toml ca --corner tt --samples 20
    python3 benches/ca_sigma.py

The first command runs 20 fixed-seed samples. Because no row reads the bench, `spec/values.csv` holds no figures, and each sample's figures are in `build/signoff/cadbiquad.sim.ca/spec/ca/tt_sample_N/command.log`. The script prints the sigma of every copy gain and of Z_x over the samples, in percent of the mean. Each CA runs in its own deck with its own draw, so the figures of two CAs in one sample do not belong to one die.

## Results of the current design

The figures below come from the schematic, through `signoff sim signoff/cadbiquad.toml ca --corner C` for C = tt, ss_cold and ff_hot. The Q amplifiers match the I ones within 0.2% in every small-signal figure (0.4 degree in phase margin) except their -6 copies, which are listed.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| in_i Z_x | 2452 Ohm | 3706 Ohm | 1738 Ohm |
| in_i loop gain at 3 MHz | 3.00 | 2.08 | 3.70 |
| in_i phase margin | 75.8 deg | 73.7 deg | 77.4 deg |
| in_i X-referred noise | 2.14 pA/rtHz | 1.80 pA/rtHz | 2.49 pA/rtHz |
| in_i gain to N1I, phase | 4.023, -11.2 deg | 4.214, -15.9 deg | 3.718, -7.1 deg |
| ca1_i Z_x | 1283 Ohm | 1062 Ohm | 1419 Ohm |
| ca1_i loop gain at 3 MHz | 10.8 | 15.1 | 5.49 |
| ca1_i phase margin | 89.5 deg | 80.8 deg | 103.9 deg |
| ca1_i X-referred noise | 1.99 pA/rtHz | 1.61 pA/rtHz | 2.41 pA/rtHz |
| ca1_i gains to N1I, N2I, N1Q | 0.417, 1.024, 5.837 | 0.410, 1.047, 6.297 | 0.397, 0.956, 5.304 |
| ca1_q gain to N1I, phase | 5.826, 178.4 deg | 6.282, 178.1 deg | 5.291, 178.5 deg |
| ca2_i Z_x | 1289 Ohm | 1076 Ohm | 1421 Ohm |
| ca2_i loop gain at 3 MHz | 10.6 | 14.5 | 5.47 |
| ca2_i phase margin | 86.4 deg | 77.8 deg | 100.9 deg |
| ca2_i X-referred noise | 1.99 pA/rtHz | 1.61 pA/rtHz | 2.41 pA/rtHz |
| ca2_i gains to N2I, N1I, N2Q, out_i | 1.024, 0.971, 5.837, 0.291 | 1.047, 1.000, 6.297, 0.248 | 0.956, 0.905, 5.304, 0.275 |
| ca2_q gain to N2I, phase | 5.826, 178.3 deg | 6.282, 178.0 deg | 5.291, 178.4 deg |

Second harmonic at 1.7 V with the drains swinging, in percent at u = 2, 5 and 20 uA peak:

| current | tt | ss_cold | ff_hot |
|---|---|---|---|
| in_i gain-4 copy | 2.05, 3.31, 6.77 | 6.20, 5.74, 8.19 | 1.01, 1.80, 5.58 |
| in_i sensed current u | 1.18, 2.18, 3.72 | 3.85, 4.24, 5.84 | 0.35, 0.74, 2.00 |
| ca2_i +6 copy (N2Q) | 0.60, 1.06, 1.96 | 0.78, 1.13, 1.96 | 0.84, 1.53, 1.88 |
| ca2_q -6 copy (N2I) | 0.44, 0.79, 2.09 | 1.03, 1.25, 2.51 | 0.81, 1.39, 0.90 |
| ca2_i +1 copy (N2I) | 0.67, 1.23, 4.41 | 1.37, 1.88, 3.54 | 0.75, 1.27, 4.63 |
| ca2_i sensed current u | 0.43, 0.80, 1.50 | 0.98, 1.15, 1.45 | 0.10, 0.19, 1.06 |
| ca1_i +6 copy (N1Q) | 0.59, 1.04, 1.94 | 0.75, 1.12, 1.96 | 0.84, 1.52, 1.85 |

The +6 copy gives 92.2% of the -6 copy's large-signal gain at tt for both ca1 and ca2, 90.7% at ss_cold and 93.6% at ff_hot. The third harmonic of the +-6 copies is 1.9 to 2.8% at 20 uA at the three corners.

Twenty samples at tt give these sigmas of the small-signal figures, in percent of the mean:

| CA | Z_x | copies |
|---|---|---|
| in_i | 8.8 | gain 4: 4.4 |
| ca1_i | 10.4 | N1I 11.4, N2I 6.4, N1Q 5.7 |
| ca1_q | 8.3 | N1Q 12.5, N2Q 9.4, N1I 5.6 |
| ca2_i | 14.4 | N2I 9.8, N1I 9.9, N2Q 6.9, out_i 10.3 |
| ca2_q | 8.5 | N2Q 8.0, N1Q 7.4, N2I 3.9, out_q 6.5 |

The loop gain at 3 MHz is 5.5 to 15 for ca1 and ca2 and 2.1 to 3.7 for the input CAs, which carry the source's 1 pF at X. At tt and ss_cold the sensed current u carries most of the copies' second harmonic at 2 and 5 uA, which puts that distortion in the loop. At ff_hot and at 20 uA the copies add their own. The input CA distorts most, and at ss_cold its second harmonic is already 6.2% at 2 uA.
