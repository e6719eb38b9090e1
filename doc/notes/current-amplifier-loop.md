# Loop gain of the current amplifier and the 1% THD point

The linearity row asks for 1% THD at 5 uA peak and 1.7 V. The filter reaches 1% at 0.60 uA at tt with the first-cut CA, and at ss_cold THD is already 2.8% at 0.5 uA. Three changes to the CA were tried this time. None of them moves the row, and the runs below show why: the distortion comes from the lag of the CAs, which the class-AB X stage makes depend on the signal, and not from the curvature of the copies.

## Compression

The output of the filter compresses from the smallest input. The linearity bench of the first cut at tt and 1.7 V (a working copy of the tree, its lin_N.txt files read with a short script that was not kept) gives this fundamental at out_i:

| input (uA peak) | 0.5 | 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|---|---|
| out_i fundamental per uA in (mV) | 2.35 | 2.21 | 1.97 | 1.66 | 1.27 | 0.80 |
| HD2 (%) | 0.82 | 1.16 | 1.40 | 1.83 | 3.00 | 5.15 |
| HD3 (%) | 0.33 | 0.75 | 1.17 | 1.45 | 1.74 | 2.31 |

A transient of the same filter at 4 uA (a working deck, not kept) shows N1 at 68% and N2 at 74% of their swing in an AC run at the same code, and the phase of out_i moved by +10.8 degrees. The X node of the input CA loses only 10% to the source, so the response of the filter itself changes with the signal.

## Cause

The CA copies lag the sensed current by f/fu, and a lag on a +-6 coupling is a negative damping of 6 times that angle (the plan's damping budget). The first cut's copies lag 2.3 degrees at 3 MHz for u = 0.5 uA and 1.3 degrees at u = 20 uA, because the gm of the class-AB X stage rises with the signal and the loop gets faster. In a one-CA probe of the folded-cascode CA below the lag fell from 3.0 to 1.7 degrees. The damping of each node therefore grows with the signal, and the peak of the response at 3 MHz falls. That is compression, and it already gives 1% THD at under 1 uA. These lag figures come from a one-CA probe deck (24 kOhm res_high_po from a driven node into X, the ca2 copies into fixed drains at vdd/2, the real bias_gen and midrail_ref) that was not kept. The `ca` bench gives the same kind of figure for the kept design.

A CA whose crossing is set by a class-A stage and a MIM capacitor would give a lag that does not depend on the signal, and a lead resistor in series with each integrating capacitor would then cancel it. That is a new amplifier topology and was not built. More loop gain of the present kind makes Z_x more inductive, so the lag and its modulation grow.

## Attempts

Figures at tt and 1.7 V unless stated. Loop gain T and Z_x are at 3 MHz, from the one-CA probe deck (ca2 copies, fixed drains). THD comes from `signoff sim signoff/cadbiquad.toml linearity --corner tt --samples 0` in a working copy of the tree that held the changed cells.

| attempt | change | T at tt / ss_cold / ff_hot | Z_x at tt | filter |
|---|---|---|---|---|
| first cut | common-gate input into the gn line | 9.6 / 14.0 / 5.5 | 1.44 kOhm | 1% at 0.60 uA, band 0.86 MHz, +1.9 dB at 3 MHz |
| 1 | folded cascode after the common-gate device, wider bias units, 3 um MIM caps on the gate lines for margin | 14.6 / 10.3 / 9.7 | 0.59 kOhm | 1.79% at 0.5 uA, band 0.76 MHz, +5.5 dB |
| 2 | attempt 1 with a lead resistor of about 240 Ohm in series with every integrating capacitor | same CA | same | 1.35% at 0.5 uA, band 0.97 MHz at tt, trim cover -2.0% at ff_cold, attenuation at 5 MHz 19.5 dB at ff_hot |
| 3 | attempt 1 with the damping set by the copies instead (ca1 damping copy 0.9, ca2's +1 copy 0.75) | same CA | same | band stays at 0.77 MHz, +2.2 dB; not run for THD |

Without the fold, the kept CA (wider bias units, 0.14 V of degeneration on the pfet mirrors) with a trial lead resistor of 177 Ohm gives 1% at 0.58 uA at tt and 0.88 uA at ff_hot, and 2.4% at 0.5 uA at ss_cold (`signoff sim signoff/cadbiquad.toml linearity --corner tt,ss_cold,ff_hot --samples 0` in a working copy, with nf devices). Without the lead resistor the same CA gives 1.19% at 0.5 uA, because its higher loop gain makes the peak at 3 MHz larger (+3.1 dB). The design as committed, written finger by finger with integrator_core extracted, gives 1.32% at 0.5 uA at tt (`signoff run signoff/cadbiquad.toml`).

The row stays open with these attempts. The copies' own distortion is a second term that the fold exposed. The common-gate input carries gm_cg times Z_x of the sensed current, about 3% at tt, which the copies do not see, and its nonlinearity lands in every copy (0.7% HD2 and 0.7% HD3 of the inverting copy at u = 20 uA, against 0.24% and 0.24% in the current through R). An input that senses X with a gate, such as a differential pair against ref, removes that path and the bias source into X with it.
