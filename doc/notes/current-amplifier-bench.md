# Current-amplifier bench

The ca bench measures each kind of current amplifier (CA) alone, as it sits in the filter, so that a change to current_amp can be judged before the whole filter is run. It is a command bench (`benches/ca.py`) and no row of the specification reads it. Run it at one corner with

    signoff sim signoff/cadbiquad.toml ca --corner tt

It takes 5 to 6 minutes a corner on one core, a minute of it the trim search. Each of in_i, ca1_i, ca2_i, ca1_q and ca2_q gets its own ngspice deck, built from the netlist that signoff supplies, and in_q is left out as the twin of in_i.

## Fixture

The bench copies the CA instance with its parameters, and every element whose terminals include one of the CA's gate lines (the four connections gp, gn, vcp and vcn after in, ref, ibias, vdd and vss), from the subcircuit that holds the CA up to the top level. Elements with one other terminal are output copies and must touch all four lines, and elements with none are kept as they are. The copy list therefore follows the schematic, and a copy with two outputs, a copy that misses a line, or an output on a node the bench does not know stops the bench.

| part | in the bench |
|---|---|
| input of ca1 and ca2 | the res_high_po segments from the integrator node into X, as in the filter, driven from the bench's mid-rail (vdd/2) by a voltage source |
| input of in_i | the specification's source, a current into 20 kOhm and 1 pF to mid-rail, with the resistor noiseless, through a 0 V ammeter |
| sensed current u | a 0 V source between the resistor (or the source) and X |
| bias and ref | bias_gen and midrail_ref, wired as at the top level, with the spare bias outputs on vdd |
| copy into N1 or N2 | held at vdd/2 for the small-signal runs, and at vdd/2 plus a 3 MHz sine of u times 24 kOhm for the large-signal runs |
| copy into out_i or out_q | the specification's load, 2 kOhm and 0.5 pF to mid-rail |
| loop probe | Tian's probe between X and the drains of the X stage, inserted as in the stability bench |
| supply | the CA and its copies draw vdd through one 0 V ammeter; bias_gen and midrail_ref do not |
| gate lines | a capacitor on each line, 1e-21 F in every run and 1 F in the run for the pole at X |
| integrating branches | each lead resistor with the capacitors and trim bank behind it, alone in one deck at the applied code |

The drain phases come from the ideal linear model of the filter's gain table at the upper band edge (3.5 MHz), where all four integrator nodes swing alike. There N1 leads N2 by 90 degrees, Q lags I by 90 degrees, and N1 is in phase with the input current of its path. Each drain gets the phase of its node less the phase of the node that feeds the CA's own resistor.

| node | n2i | n1i | n2q | n1q | in_i | in_q |
|---|---|---|---|---|---|---|
| phase (degrees) | 0 | 90 | -90 | 0 | 90 | 0 |

The trim code comes from the bench's own search on the filter as signoff supplies it, as in the stability bench, and is printed as `code`. Only the integrating branches use it, since every copy's drain is held.

## Figures

Each figure name starts with the CA's name and, for a copy, the node that the copy drives (for example `ca2_i_n2q_gain` for the +6 copy of ca2_i). Small-signal figures are at the corner's supply, and the harmonics and the lag change at the lower of the corner's supply and 1.7 V, which the bench prints as `hd_vdd_v`.

| figure | meaning |
|---|---|
| code, fc_mhz | applied trim code and the filter's centre there |
| lead_NODE_rs_ohm, lead_NODE_c_pf, lead_NODE_deg | series resistance Rs and capacitance C of the integrating branch of NODE, the real part and the capacitance of its impedance at 3 MHz, and its lead atan(2 pi 3 MHz Rs C) |
| supply_ua | current from vdd into the CA and its copies at the operating point, its bias branch included |
| zx_ohm | \|V(X)/u\| at 3 MHz |
| loop_gain | \|T\| of the CA's own loop at 3 MHz, from the probe |
| pm_deg | phase margin where \|T\| last falls through 1 |
| fu_mhz | where \|T\| last falls through 1 |
| fx_mhz, fx_fu | pole of X: the lowest frequency where the impedance at X, with the four gate lines held by 1 F and a test current into X, falls through -45 degrees; and its ratio to fu |
| x_noise_pa | X-referred noise current density at 3 MHz in pA/rtHz |
| NODE_gain, NODE_phase_deg | copy current over u at 3 MHz, the phase between -90 and 270 degrees (an inverting copy reads near 180) |
| NODE_lag_deg | lag of the copy current at 3 MHz behind the ideal one, from the nearer real axis: against V(N)/R for ca1 and ca2, so the lag of u through Z_x counts, and against the input current for the input CAs, so the source's share counts |
| NODE_net_lag_deg | NODE_lag_deg less the lead of the branch that the copy drives, the phase error of that integrator |
| NODE_lag_change_deg | lag at u = 14 uA (ca1), 20 uA (ca2) or 5 uA (input CAs) less the lag at 0.5 uA, from the transients with the drains swinging |
| NODE_hd2_pct_Aua, NODE_hd3_pct_Aua | second and third harmonic of the copy current at u = A uA peak (0.5, written 0p5, 2, 5, 14 and 20) |
| u_hd2_pct_Aua, u_hd3_pct_Aua | the same for u itself |
| ca1_p6_m6_gain_pct, ca1_p6_m6_phase_deg | small-signal gain at 3 MHz of ca1_i's +6 copy over that of ca1_q's -6 copy, both against their drive, less one; and the lag of the +6 less that of the -6; the same for ca2 |
| ca1_p6_m6_pct, ca2_p6_m6_pct | large-signal gain of the +6 copy of the I CA over that of the -6 copy of the Q CA at u = 20 uA |

A lag is positive when the copy current is late. The lead is taken from the branch as simulated, so the heads of the res_high_po and the on-resistance of the trim switches count with the drawn Rs, and C includes the trim bank at the code. The pole at X is that of the loop opened at the gate lines: with gn and gp held, X sees 1/R, the source conductance of the common gate and its own capacitance, which is the X-node factor of T.

## Mismatch

    signoff sim -j 2 signoff/cadbiquad.toml ca --corner tt --samples 20
    python3 benches/ca_sigma.py

The first command runs 20 fixed-seed samples. Because no row reads the bench, `spec/values.csv` holds no figures, and each sample's figures are in `build/signoff/cadbiquad.sim.ca/spec/ca/tt_sample_N/command.log`. The script prints the sigma of every copy gain and of Z_x over the samples, in percent of the mean, and the sigma of every copy's lag in degrees (`NODE_lag_sigma_deg`), since a lag near zero has no useful percentage. Each CA runs in its own deck with its own draw, so the figures of two CAs in one sample do not belong to one die.

## Results of the current design

The figures below come from the schematic of the second design, through `signoff sim -j 1 signoff/cadbiquad.toml ca --corner C --samples 0 --schematic` for C = tt, ss_cold and ff_hot, as tt / ss_cold / ff_hot. The applied codes are 2, 0 and 5. The Q amplifiers match the I ones copy for copy of the same kind, within 0.1 degree of lag and 1% elsewhere. Their +-6 copies are inverting, which the pair figures below compare, and draw less supply current than the non-inverting ones of ca1_i and ca2_i.

| figure | in_i | ca1_i | ca2_i |
|---|---|---|---|
| supply current, uA | 42.3 / 17.2 / 66.0 | 88.0 / 39.3 / 138.1 (ca1_q 44.5 / 27.3 / 66.3) | 124.0 / 64.2 / 193.7 (ca2_q 65.1 / 41.2 / 98.1) |
| loop gain at 3 MHz | 12.1 / 6.86 / 14.8 | 7.06 / 4.87 / 8.01 | 7.76 / 6.34 / 8.57 |
| fu, MHz | 27.6 / 18.2 / 32.7 | 22.0 / 15.2 / 25.0 | 23.9 / 19.6 / 26.5 |
| fx, MHz (fx/fu) | 19.5 / 17.6 / 21.8 (0.71 / 0.97 / 0.67) | 596 / 560 / 671 (27 / 37 / 27) | 292 / 240 / 366 (12 / 12 / 14) |
| phase margin, deg | 39.0 / 51.7 / 34.9 | 87.6 / 89.8 / 87.1 | 85.4 / 86.4 / 85.2 |
| X-referred noise, pA/rtHz | 3.68 / 3.16 / 4.30 | 3.19 / 2.77 / 3.91 | 3.30 / 2.90 / 4.04 |
| lag of the +-6 (gain 4 for in_i), deg | 5.66 / 9.35 / 4.78 | 9.00 / 12.63 / 7.91 | 7.95 / 9.61 / 7.20 |
| the same after the lead, deg | 0.15 / 3.76 / -0.70 | 3.50 / 7.04 / 2.44 | 2.41 / 4.04 / 1.68 |
| its lag change from 0.5 uA, deg | -0.04 / -1.23 / +0.01 (5 uA) | -0.86 / -3.61 / -0.41 (14 uA) | -1.10 / -2.35 / -1.04 (20 uA) |
| its HD2, HD3 at that current, % | 0.38, 0.15 / 1.05, 1.38 / 0.37, 0.11 | 2.00, 1.12 / 1.06, 3.19 / 2.01, 0.48 | 2.22, 1.13 / 1.56, 2.49 / 2.45, 0.65 |

The lead is 5.5, 5.6 and 5.5 degrees on every node (Rs 431 / 474 / 383 Ohm, C 11.9 / 11.0 / 13.3 pF on N1), so it tracks over the corners, but the copies of ca1 and ca2 are still 0.7 to 7.1 degrees late after it, worst at ss_cold. The lag falls as u grows in every copy but the input CA's at ff_hot (+0.01 degree) and the +1 copies of ca2 at ff_hot (+0.26 degree). The +6 of ca1_i against the -6 of ca1_q differs by +0.17 / -0.87 / +1.13% in gain and +1.26 / +1.65 / +1.13 degrees in phase; for ca2 by -0.47 / -1.63 / +0.35% and +1.07 / +1.25 / +0.97 degrees. The input CA's X pole, with the source's 1 pF at X, sits below its crossing, which leaves 35 to 52 degrees of margin.
