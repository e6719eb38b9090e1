# Second design of the current amplifier

The first current amplifier held X with a loop gain of 9 to 14 at 3 MHz (2 to 4 in the input amplifiers), so its copies lagged 2.3 to 3.5 degrees. The +-6 cross-couplings turned that lag into a negative damping of every node, and the filter's band was 0.2 to 0.8 MHz with +2 to +9 dB at 3 MHz. The second design replaces the loop and the copies of every amplifier. The filter, the gain table, the blocks and the ports of complex_biquad are kept.

## Circuit

| part | devices | reason |
|---|---|---|
| X stage | two pfet_01v8_lvt fingers of 6/1 and two nfet_01v8_lvt fingers of 1/1 (xp0, xn0) | 1 um keeps the output conductance of every copy on a swinging node small against 1/R, and the two halves have nearly equal gm at their quiescent current |
| common-gate input | pfet_01v8_lvt xcg from X to gn, 4 uA from a degenerated source into X (xps) and a degenerated sink on gn (xns) | the input is held at ref by its own loop, the common gate adds its gm at X so the X pole stays above the loop's crossing, and no net bias current flows into X |
| gate lines | gn driven by the common gate, gp coupled to gn by a MIM capacitor xcac (4 pF, 2 pF in the input amplifiers) | the two lines need no floating class-AB control, so the stage works whether Vgs_n + Vsg_p is above or below the supply at the corner |
| input isolation | 4 kOhm of res_high_po (2.85 by 33.5 um) between each input pin and X, in complex_biquad | keeps the source's 1 pF off X, so the input loop needs no compensation; it replaced 1 pF from gn to vss, which held the loop below the source's pole at the cost of 25 degrees of lag and its spread under mismatch (note on image rejection under mismatch) |
| quiescent current | replica diode xpr at 1 uA sets gp at DC through a 1.39 MOhm res_high_po (xrb) | Iq follows the constant-gm bias, 4 uA in ca2 (parameter iq = 3.5) and 2 uA in ca1 and the input amplifiers |
| replicas at ref | xcr sets vcg so that X sits on ref, xcpr and xncr set the cascode gates vcp and vcn | xcr and xcpr draw about 2.8 uA out of ref and xncr returns about 1 uA, so midrail_ref sources about 1.9 uA for each amplifier |
| inverting copies | units of one p finger and one n finger of the X stage | the same devices as the X stage at the same drain voltage |
| non-inverting copies | each copy finger feeds a cascode (vcp or vcn) into a mirror of 0.42/0.5 devices | the cascode holds the copy's drain near ref like the X stage's; the narrow short mirror runs at a density that puts its diode near the output node's DC level, so diode and output see about the same drain voltage, and its pole is high |
| input gain of 5 | five copy units into mirrors of 1:2 of 0.84/1 um devices | a third less current, and the mirror's lag is alike on I and Q; the gain makes up the share of the input that the source and the 4 kOhm take at 3 MHz; the mirrors are four times the area of the other copies' for the image rejection under mismatch |
| lead | res_high_po 2.85 um wide between each integrator node and its capacitors and trim bank, 5 um on N1 (xrs1_i, xrs1_q) and 2.5 um on N2 (xrs2_i, xrs2_q) | cancels the common lag of the copies at 3 MHz; Rs/R is fixed, so the lead angle is fixed after the trim. N1 carries the longer lead because the drawn core adds lag to ca1's copies |

Only the gain-5 copies use the 1:2 mirror. The +-6 of ca1_i and ca2_i are non-inverting and those of ca1_q and ca2_q inverting, as in the first design.

## Attempts in the filter

Each attempt below is `signoff sim -j 1 signoff/cadbiquad.toml response --corner C --samples 0 --schematic` at the five corners, with `power` at tt.

| attempt | change | band, MHz (tt, worst) | gain at 3 MHz, dB | IRR, dB (worst) | trim step, % (worst) | power, mW |
|---|---|---|---|---|---|---|
| 1 | every amplifier at Iq = 4 uA and 4 uA of common gate | 0.904, 0.797 at ss_hot | -1.00, -2.89 at ff_cold | 37.0 at ss_cold | 11.3 | 1.021 |
| 2 | ca1 and the input amplifiers at Iq = 2 uA and 2 uA of common gate, replicas at 0.5 uA | 0.881, 0.186 at ss_hot | +1.16, +5.06 at ss_hot | 29.6 at ss_hot | 16.8 | 0.720 |
| 3 | common gate back at 4 uA everywhere, ca2 at iq = 3.5, replicas at 1 uA | 1.018, 0.889 at ss_hot | -1.18, -3.03 at ff_cold | 33.0 at ss_cold | 18.0 | 0.866 |
| 4 | the gain-4 copies into mirrors of 1:2 | 0.972, 0.807 at ss_hot | -0.04, -2.08 at ff_cold, +1.67 at ss_hot | 35.8 at ss_cold | 17.5 at ff_hot | 0.748 |
| 5 | 1 pF on the input amplifiers' gn, input gain of 5, mirrors of 0.42/0.5 | 0.985, 0.865 at ss_hot | +0.34, -1.47 at ff_cold, +1.35 at ss_hot | 32.9 at ss_cold | 11.8 at ss_cold | 0.781 |

Attempt 2 failed because the narrow replicas of 0.5 um shifted X 52 mV below vcm and left the X stages of ca2 at 2 uA instead of 4 at ss_hot, so the lag grew and the slow corners lost their damping. Attempt 3 also halved the nbias branch (1 uA with twice the degeneration) and drew 0.866 mW; the branch that took the extra 48 uA was not isolated, and the branch went back to 2 uA. In attempt 4 the trim steps near 3 MHz are 7 to 9%, but at the fast corners code 0 centres near 5.2 MHz, where the copies' lag is 1.7 times larger than at 3 MHz, and the step from code 0 to code 1 is 17.5%.

A further noise attempt raised every source degeneration to a 0.22 V drop. The input-referred noise at tt fell from 8.16 to 6.99 nA, but the band became 0.73 MHz at tt and 0.12 MHz at ss_cold with +7.1 dB at 3 MHz, because the larger drops starved the replicas at the cold corner, so it was not kept.

Attempt 5 is the schematic of the design as built, except for the lead on N1. With 1 um mirrors the non-inverting +6 lagged the inverting -6 by 1.1 to 1.7 degrees (`ca` bench, tt, ss_cold and ff_hot); mirrors of 0.42/1 um and 2/0.5 um were tried on the way (`ca` at tt: +6 against -6 +4.9% in gain with 2/0.5 pfet mirrors), and the 0.42/0.5 mirrors also brought the largest trim step under 12% at every corner on the schematic, because the copies' lag at 5 MHz, where code 0 sits at the fast corners, is smaller.

## The drawn core

With integrator_core extracted the filter loses damping at the slow corners, because the wiring of the drawn core adds lag to ca1's copies. The lead on N1 was swept with `signoff sim -j 1 signoff/cadbiquad.toml response --corner C --samples 0` on the layout of attempt 5 (band in MHz, gain at 3 MHz in dB, IRR in dB):

| lead on N1 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.5 um | 0.783, +1.91, 32.6 | 0.247, +4.25, 28.7 | 0.194, +6.38, 30.9 | 1.134, -0.78, 35.1 |
| 5 um | 0.820, +0.42, 32.5 | 0.536, -0.24, 28.1 | 0.429, +3.64, 30.7 | not run |
| 8 um | 0.759, -0.03, 32.3 | not run | 0.586, +0.80, 30.4 | 0.916, -2.24, 34.3 |
| 12 um | 0.619, -0.57, 32.2 | not run | 0.492, -1.98, 30.0 | 0.793, -3.07, 33.8 |

A longer lead on N1 recovers part of the slow corners and costs the fast ones, and none brings the band to 0.9 MHz at tt, so the lag of the drawn core is not only a common lag that a lead can cancel. 5 um is built. On the layout of attempt 4 with 8 um on N1, a lead of 5 um on N2 as well gave 1.08 MHz and -4.4 dB at tt (1.10 MHz and -4.7 dB at ss_cold), and 8 um on N2 gave 1.32 MHz and -7.6 dB, so a longer lead on N2 takes the gain at 3 MHz down faster than it widens the band.

## The ca bench before and after

`signoff sim -j 1 signoff/cadbiquad.toml ca --corner tt --samples 0` on commit 71869cc's cells, ca1 on the core's schematic, against the first design's figures at tt from the same bench (plan of the second design, review 3):

| figure | first design | second design | target |
|---|---|---|---|
| loop gain at 3 MHz, in_i | 2.95 | 2.25 | holds X with the source's 1 pF |
| loop gain at 3 MHz, ca1 and ca2 | 13.1 to 13.5 | 7.1 to 7.8 | 36 to 44 in ca2 |
| phase margin | | 73.9 (in_i) to 87.6 deg | at least 55 deg |
| fx against fu | | 3.0 (in_i), 27 (ca1), 12 (ca2) | at least 1.5 |
| lag of the +-6 at 3 MHz | 2.6 to 2.7 deg | 6.8 to 8.3 deg | |
| the same after the lead | no lead | -1.4 to +1.8 deg | within +-0.5 deg |
| lag change, 0.5 uA to 20 uA (ca2), 14 uA (ca1), 5 uA (in_i) | | up to -1.57, -0.94, -0.11 deg | at most 0.3 deg |
| +6 against -6 of ca1 | | -0.50% in gain, 0.60 deg in phase | 0.5%, 0.5 deg |
| HD2 of the copies at those currents, 1.7 V | 1.5% (u at 20 uA) | 1.5 to 5.9% | at most 0.3% |
| X-referred noise | 2.1 to 2.3 pA/rtHz | 3.2 to 3.7 pA/rtHz | 1.5 to 2 |

The lag of the copies is larger than in the first design because the X stage and the copies are 1 um long, so that a copy's output conductance on a swinging node stays small against 1/R, and its line capacitance sets a low crossing; the lead is what cancels it. The corners are in the next section. The 20-sample mismatch run (benches/ca_sigma.py) was run on the cells of commit 71869cc, before the input amplifiers went behind 4 kOhm; its sigmas are in the note on image rejection under mismatch.

## The ca bench at the five corners

`signoff sim -j 1 signoff/cadbiquad.toml ca --corner C --samples 0` on the cells of commit 6594b44 (the input amplifiers behind 4 kOhm, note on image rejection under mismatch), ca1 on the core's schematic; ss_hot ran on the same circuit at commit fedcdbc, with its open X node swept to 2 GHz. The large-signal runs are at 1.7 V with the drains swinging as in the filter, and the lag change runs from 0.5 uA to 5 uA (in_i), 14 uA (ca1) and 20 uA (ca2).

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| in_i loop gain at 3 MHz | 12.4 | 7.8 | 14.8 | 9.8 | 15.9 |
| ca1_i loop gain at 3 MHz | 7.11 | 4.91 | 8.06 | 6 | 8.68 |
| ca1_q loop gain at 3 MHz | 7.15 | 4.95 | 8.1 | 6.04 | 8.72 |
| ca2_i loop gain at 3 MHz | 7.8 | 6.36 | 8.61 | 6.66 | 9.63 |
| ca2_q loop gain at 3 MHz | 7.83 | 6.41 | 8.64 | 6.7 | 9.67 |
| in_i fu, MHz | 27.7 | 19.4 | 32.2 | 23.2 | 34.3 |
| in_i fx / fu | 84.8 | 107 | 86.5 | 76.7 | 96 |
| ca1_i fu, MHz | 22.1 | 15.3 | 25.2 | 18.6 | 27.3 |
| ca1_i fx / fu | 27 | 36.6 | 26.7 | 25.3 | 30.8 |
| ca2_i fu, MHz | 24.1 | 19.7 | 26.6 | 20.6 | 29.9 |
| ca2_i fx / fu | 12.2 | 12.2 | 13.7 | 10.8 | 13.9 |
| in_i phase margin, deg | 63.2 | 67.5 | 60.9 | 65.5 | 62.2 |
| ca1_i phase margin, deg | 87.6 | 89.7 | 87.1 | 87.5 | 88.1 |
| ca1_q phase margin, deg | 87.6 | 89.7 | 87.1 | 87.5 | 88.1 |
| ca2_i phase margin, deg | 85.3 | 86.3 | 85.2 | 85.0 | 85.9 |
| ca2_q phase margin, deg | 85.3 | 86.4 | 85.2 | 85.0 | 85.9 |
| ca1, ca2: lag of the copies, deg | 6.84 to 8.29 | 8.32 to 11.81 | 6.20 to 7.23 | 7.93 to 9.96 | 5.52 to 6.69 |
| the same after the lead, deg | -2.25 to 2.76 | -1.95 to 5.61 | -2.82 to 1.71 | -1.79 to 4.13 | -3.63 to 1.06 |
| lag change with the sensed current, deg | -1.69 to 0.13 | -3.75 to -1.37 | -1.81 to 0.59 | -2.27 to 0.12 | -1.19 to 0.11 |
| in_i: lag of the gain of 5, deg | 9.0 | 12.1 | 7.8 | 10.8 | 7.4 |
| in_i: lag change to 5 uA, deg | -0.02 | -0.89 | 0.02 | -0.02 | -0.03 |
| ca1 +6 against -6, gain % | -0.50 | -1.61 | +0.70 | -1.60 | +1.23 |
| ca1 +6 against -6, phase deg | +0.60 | +0.92 | +0.49 | +0.82 | +0.48 |
| ca2 +6 against -6, gain % | -1.53 | -2.68 | -0.70 | -2.61 | -0.22 |
| ca2 +6 against -6, phase deg | +0.52 | +0.79 | +0.42 | +0.77 | +0.39 |
| HD2 of the copies at 14 or 20 uA, % | 0.62 to 5.91 | 0.30 to 3.58 | 0.45 to 8.46 | 0.54 to 6.80 | 0.67 to 5.01 |
| in_i X-referred noise, pA/rtHz | 3.39 | 2.93 | 4.02 | 3.47 | 3.10 |
| ca1_i X-referred noise, pA/rtHz | 3.20 | 2.78 | 3.93 | 3.17 | 3.09 |
| ca1_q X-referred noise, pA/rtHz | 3.19 | 2.77 | 3.93 | 3.16 | 3.09 |
| ca2_i X-referred noise, pA/rtHz | 3.31 | 2.91 | 4.05 | 3.28 | 3.21 |
| ca2_q X-referred noise, pA/rtHz | 3.30 | 2.90 | 4.05 | 3.27 | 3.21 |
| in_i supply current, uA | 49.2 | 21.3 | 76.3 | 46.7 | 49.6 |
| ca1_i supply current, uA | 89.5 | 39.7 | 141.9 | 83.1 | 91.6 |
| ca1_q supply current, uA | 44.8 | 27.3 | 66.8 | 41.0 | 47.9 |
| ca2_i supply current, uA | 125.4 | 64.5 | 197.6 | 117.9 | 132.1 |
| ca2_q supply current, uA | 65.4 | 41.2 | 98.9 | 60.8 | 71.1 |

Against the plan's targets every loop keeps its margin and fx stays at least 10 times fu, but the loop gain of ca1 and ca2 at 3 MHz (4.9 to 9.7) is far from 36 to 44, the lag after the lead spreads from -3.6 to +5.6 degrees over the corners against +-0.5, the lag moves by up to 3.8 degrees with the signal at ss_cold against 0.3, HD2 reaches 8.5% against 0.3%, and the X-referred noise is 2.8 to 4.1 pA/rtHz against 1.5 to 2. The supply current of every CA falls to 0.44 to 0.63 of tt at ss_cold, more than the bias current (0.69), as the replica sinks run short of headroom there (doc/headroom.rst), which is why ca1's loop gain falls to 4.9. Behind its 4 kOhm the input amplifier's loop gain is 7.8 to 15.9 and its lag 7.4 to 12.1 degrees, against 2.25 and 25 degrees at tt with 1 pF on gn.

## Power by branch

Supply current of each CA with its copies, from the same `ca` run at tt:

| CA | supply current |
|---|---|
| in_i, in_q | 50.5 uA each |
| ca1_i | 89.5 uA |
| ca1_q | 44.8 uA |
| ca2_i | 125.4 uA |
| ca2_q | 65.4 uA |

The six CAs draw 426 uA in their fixtures, and the power bench gives 0.781 mW (434 uA) for the whole IP at tt (sign-off run of commit 71869cc). The non-inverting +6 of ca1_i and ca2_i is the largest branch, three branches of six units each.
