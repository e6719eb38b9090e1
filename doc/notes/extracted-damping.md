# Damping of the filter with the core extracted

## Failure

With integrator_core extracted, the damping of the filter collapses at the slow corners. At ss_hot the band is 0.21 MHz with +9.1 dB at 3 MHz, at ss_cold 0.21 MHz with +6.0 dB, against 0.83 MHz at ff_cold and ff_hot (response run of the note on the trim range). The same collapse sets the rows image_rejection (32.97 dB at ss_cold) and separation (34.20 dB at ss_hot).

## Where it comes from

The ss_hot deck of that response run was run at code 0 with the wiring capacitors (the `Cw` lines) of the extracted core kept or dropped by net, and the -3 dB band of out_i read with `meas` (decks in /tmp, not kept):

| wiring capacitance kept in the core | count | band (MHz) |
|---|---|---|
| none | 0 | 0.752 |
| all | 646 | 0.218 |
| only those on ca1's gate lines gn1 and gp1 | 82 | 0.410 |
| only those on n1i and n1q | 71 | 0.591 |
| only those on the trim bank's bottom plates | 48 | 0.605 |
| only those on ca1's other nodes | 461 | 0.713 |
| all but the gate lines' | 564 | 0.392 |
| all but n1's | 575 | 0.286 |

No single group of the gate lines' capacitors does it. The gate lines' capacitance to the rails alone (8 capacitors, about 80 fF) gives 0.736 MHz, and their coupling to X, to each other or to n1 gives under 0.02 MHz each. Together they give 0.41 MHz. The band is not linear in the damping: once the poles are sharp, the band that the bench reads is the width of the higher of the two peaks. The reading fits the mechanism of the first cut. Every capacitance on the lines that the loop of ca1 drives lowers its loop gain at 3 MHz, the copies lag the sensed current by about 1/T, and the +-6 couplings turn that lag into negative damping six times over. At ss the loop has the least gain to start with. The layout's wiring is modest (23 fF on gn1q against about 100 fF of gates), and nothing in this table points to one net that the layout could remove.

## Attempts on separation

The separation bench is a transient of both quadratures at ss_hot, whose suppression follows the damping:

| attempt | change | separation at ss_hot | run |
|---|---|---|---|
| before | | 33.71 dB | `signoff run signoff/cadbiquad.toml`, commit a915fb6 |
| 1 | trim range re-centred (note on the trim range) | 34.20 dB | `signoff sim signoff/cadbiquad.toml separation --corner ss_hot,ss_cold` (ss_cold 36.33 dB) |
| 2 | lead of 300 Ohm res_high_po between N2 and its capacitors, in a copy of that run's deck | 35.71 dB | ngspice on the edited deck, then `python3 -m measure.separation` on its folder |
| 3 | lead of 400 Ohm, the same way | 36.00 dB | the same |

The lead on N2 meets the separation row at ss_hot, but the response decks of the five corners with the same edit show what it costs elsewhere (`python3 -m measure.response` on copies of the response run's folders, each with the lead added):

| lead | band (MHz) | gain at 3 MHz (dB) | image rejection (dB) | trim cover (%) | largest trim step (%) | attenuation at 5 MHz (dB) |
|---|---|---|---|---|---|---|
| 300 Ohm | 0.76 (ss_cold) to 1.19 (ff_cold) | -2.32 to +1.06 | 32.14 (ss_cold) | -6.53 (ss_hot) | 14.99 (ss_cold) | 21.57 (ff_hot) |
| 400 Ohm | 1.05 (ss_hot) to 1.33 (ff_cold) | -3.34 to -0.10 | 31.83 (ss_cold) | -7.89 (ss_hot) | 11.61 (ss_cold) | 18.39 (ff_cold) |

The lead cancels the lag where the lag is large and over-damps the fast corners, whose band then exceeds 1.1 MHz. It lowers the centre at ss_hot so that code 0 no longer reaches 3 MHz. With the damping restored, the I/Q amplitude error of the +-6 couplings sets the image rejection at ss_cold, as in the note on the lead resistor. A lead that does not track the lag of ca1 cannot serve both ends. No lead is built. separation stays in signoff/pending with 34.20 dB.

## More current in ca1

ca1's loop gain at 3 MHz follows its bias. With the bias outputs of bias_gen for ca1_i and ca1_q 1.5 times wider (w = 3 um), in a clone of the project, `signoff sim -j 1 signoff/cadbiquad.toml power --corner tt` gives 0.811 mW, over the specification's 0.8 mW, and `signoff sim -j 1 signoff/cadbiquad.toml response --corner ss_hot --samples 0` gives a band of 0.26 MHz (0.21 before) with +7.7 dB at 3 MHz. Code 0 then centres at 2.955 MHz, so trim_cover falls to -1.49%. The two amplifiers of the core draw about 0.19 mW at their present bias, so the power limit leaves no room for the loop gain that the slow corners need.

## What would mend it

The lag must fall at the slow corners rather than be cancelled. That needs more loop gain at 3 MHz for ca1 with its matched lines and the extracted wiring, or a compensation that tracks the lag (a lead set by the same bias that sets the loop's gain). Neither is built.
