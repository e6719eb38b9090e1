# Balance of the cross-couplings

The non-inverting outputs pass one more mirror than the inverting ones, and the +6 and -6 cross-couplings use one of each. The extra mirror adds lag, and its diode sits about 0.25 V from vcm, so the copy device and the mirror output run at other drain voltages than the X stage and the non-inverting copy carries a few percent more current. Both errors split the image rejection of the I and Q outputs.

With mirrors of L = 1 um the response bench gave 63 dB on I and 38.7 dB on Q at tt, and with L = 2 um the split was reversed, in a working netlist with ideal bias and vcm. L = 1.5 um balanced the two at tt, but with bias_gen and midrail_ref in place `signoff run signoff/cadbiquad.toml` gave 34.2 dB at ff_hot (Q output, 46.1 dB on I) and 38.3 dB at ss_cold (I output).

A block run of the cross-coupling gains at 3 MHz (output current over the current in R, in a working copy of the cells) gave the +6 coupling 1.8% more gain than the -6 at tt, 4.6% at ff_hot and 0.7% at ss_cold, and 2.9 degrees more lag at tt. The gain error dominates at ff_hot and the lag at ss_cold.

Four variants were tried, each through the response bench at the five corners in a working copy of the cells. The figure is the worse of the I and Q outputs.

| change | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| L = 1.5 um, as built before | 42.1 | 38.3 | 34.2 | 44.9 | 38.4 |
| the sign of N2Q reversed, so that ca2's inverting coupling runs the other way | 43.5 | 37.9 | 35.3 | | |
| L = 1 um, +-6 non-inverting copies 5% narrow | 41.6 | 35.5 | 36.2 | 37.7 | 39.7 |
| L = 0.75 um, 6% narrow | 43.2 | 36.4 | 36.1 | 38.4 | 37.1 |
| L = 0.5 um, 8% narrow | 37.3 | 41.4 | 36.3 | 41.0 | 31.6 |

Reversing N2Q took the largest trim step at ss_cold to 12.25%, so it was not kept. The design uses L = 0.75 um with the non-inverting +-6 copies 6% narrow. `.ci/run` on a clean clone of commit 128de7e gives 36.1 dB at worst (ff_hot) and a lag difference of 1.0 to 1.3 degrees over the corners, still above the budget of 0.5 degree. The narrowing offsets a gain error that grows with temperature and process speed, so it can only centre the error over the corners. A fix at the cause gives both couplings the same structure, for example a cascode in the inverting output that adds the pole of the mirror and holds the copy's drain voltage.

## Attempts on the balance after the bias rework

With the wider bias mirrors and a trial lead resistor of 177 Ohm, in a working copy with nf devices, the balance sets the image rejection at the corners. The phase of Q against I at the output is -90.6 degrees at every corner, but the amplitude ratio moves: +2.6% at ss_cold, -1.6% at ff_cold and 0.0% at tt. Three changes were tried, each through `signoff sim signoff/cadbiquad.toml response --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0` in a working copy of the cells, except where a probe is named. The figure is the worst image rejection over the five corners.

| attempt | change | worst image rejection |
|---|---|---|
| reference | non-inverting +-6 copies 5.5% narrow | 35.42 dB (ff_cold) |
| 1 | 7% or 5% narrow instead, with a lead resistor of 203 Ohm | 34.62 dB (ss_cold) or 34.76 dB (ff_cold) |
| 2 | a cascode in each half of the non-inverting cell, gate lines from a pfet and an nfet diode stacked on ref, holding the copies' drains at vcm | +6 over -6 gain spreads from 0.938 to 0.971 over tt, ss_cold, ff_cold and ff_hot, against 1.001 to 1.032 without (one-CA probe deck, not kept) |
| 3 | 10 or 20 kOhm of res_high_po in series with the gates of the inverting -6 copies, to give them the lag of the mirror | 35.28 or 35.08 dB (ff_cold) |

None of them is kept, and the design keeps the 6% narrowing. Written finger by finger (note on multi-finger devices), the narrowing still balances the couplings at tt, 44.3 and 45.2 dB on the I and Q outputs, and the amplitude error over the corners stays at +2.3% (ss_cold) and -1.4% (ff_cold) in a working copy with the schematic core. The copy devices are not the cause (attempt 2). The error sits in the mirror of the non-inverting cell itself, whose diode stands one Vgs above its rail while its output sits at vcm, and whose channel-length modulation changes with the corner. A diode below vcm cannot be cascoded up to vcm, and cascoding the output down to the diode's voltage costs the swing of N2. The lag difference (attempt 3) is not what limits the image rejection. The stability bench gives -0.96 to -1.46 degrees over the corners against a budget of 0.5 degree.
