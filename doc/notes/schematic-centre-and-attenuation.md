# Centre and attenuation with the core on its schematic

## Failure

The specification states two rows on the schematic: the centre frequency after trim within 7% of 3 MHz and the attenuation at +5 MHz at least 20 dB. Every row of signoff/cadbiquad.toml simulates integrator_core extracted, so these two had been judged only with the drawn core. signoff/cadbiquad_schematic.toml runs the same rows and benches with integrator_core from cells/integrator_core.spice and the wire loads of complex_biquad. Its first run, on the cells of commit 371b513 with the separation bench of 78c54e2 (`signoff run signoff/cadbiquad_schematic.toml`), gave:

- ss_hot, code 0: centre 2.7875 MHz against at least 2.79 MHz. Code 0 is the highest centre that the trim reaches.
- ff_cold, code 6 (centre 2.998 MHz): 19.76 dB at +5 MHz against at least 20 dB.

## Cause

The fixed part of 18 units and R were set so that the codes reach 3 MHz at ss_hot with the drawn core, whose wiring on ca1's gate lines adds lag. Without that lag the poles at ss_hot are better damped, the band is 0.73 MHz instead of 0.40 MHz, and the midpoint of its edges sits 6.8% lower.

The lead resistor of N1 (5 um) was set for the same drawn core. On the schematic it over-compensates the lag of ca1, most at the fast corners, where the lag is smallest: at ff_cold the gain at 3 MHz is -3.3 dB and the response is 19.8 dB down at +5 MHz, where H(s) with the same 0.96 MHz band is 24.9 dB down. The attenuation also falls by about 0.4 dB for each 1% that the chosen code's centre lies above 3 MHz.

## Attempts

Schematic figures are from `signoff sim -j 1 signoff/cadbiquad.toml response --schematic --corner C --samples 0` on a copy of the project with the change. Drawn-core figures are from the response decks of `signoff sim -j 1 signoff/cadbiquad.toml response --corner C --samples 0` (integrator_core extracted, cells of 78c54e2), edited with the same change in the extracted netlist and the deck, run in ngspice with the sign-off's start-up file and measured with `python3 -m measure.response`. "Held" means a row that was met before the change at that corner.

| attempt | change | schematic | drawn core | kept |
|---|---|---|---|---|
| 1 | R of both integrators 0.5% lower: segments of 25.99 um, 216.71 um on N2 | ss_hot centre 2.8012 MHz, met; ff_cold 19.60 dB at +5 MHz; every held row still met | every held row still met; ff_cold 20.18 dB at +5 MHz and 35.12 dB of image rejection; trim_cover at ss_hot -0.18% (-0.75% before) | yes |
| 2 | wider trim span: fixed units of 16.219 um and 16.522 um for the bits, 69.486 um on N2 | ss_hot centre 2.8016 MHz, ff_cold 20.07 dB, largest trim step 11.93% | image rejection at ff_cold 34.99 dB, a held row lost | no |
| 3 | a lead that falls with the code: the fixed part behind a lead of its own at its bottom plate, the common lead shortened so that code 0 keeps its lead (N1 1.5 and 2.26 um, N2 0.4 and 0.86 um), R 1% lower | ff_cold 21.91 dB (R as before), image rejection 37.98 to 39.92 dB at tt, ff_hot and ff_cold | gain at 3 MHz +2.27 dB at tt and +2.40 dB at ss_cold, band 0.754 MHz at ff_hot, held rows lost; band at ss_hot 0.358 MHz, 11% worse | no |
| 3b | the same, milder (N1 3.25 and 0.5 um, N2 1.1 and 0.15 um), R 0.5% lower | ff_cold 21.20 dB (R as before) | band 0.888 MHz at ff_hot and gain +1.07 dB at ss_cold, held rows lost | no |
| 4 | bit 2 of N2's trim bank ahead of its lead, R 0.5% lower | ff_cold 22.87 dB, but band 0.705 MHz at ff_cold, a held row lost | band 0.832 MHz at ff_cold and 0.709 MHz at ff_hot, held rows lost | no |
| 5 | N2's lead 2.0 um instead of 2.5 um, R 0.5% lower | ff_cold 20.43 dB, but band 0.895 MHz at ff_cold, a held row lost | band 0.314 MHz at ss_hot (0.404 before), 22% worse | no |

Attempt 1 meets the centre on the schematic at every corner and is built. The schematic and the drawn core need different damping at the fast corners. Every change that lowers the damping enough to restore the schematic's skirt at ff_cold also lowers it on the drawn core, whose slow and typical corners are already under-damped, and moving the centre of code 6 down at ff_cold costs the drawn core's image rejection there. A lead that tracks the lag of ca1 over the corners, or gate-line wiring short enough that the drawn core lags as the schematic does, would serve both; neither is built. attenuation_5mhz on the schematic stands in signoff/pending with 19.60 dB at ff_cold.

Attempt 1 in the layout: integrator_core passes its own sign-off with the shorter segments (`signoff run signoff/integrator_core.toml`: DRC clean, LVS match, core_phase_margin met, area 91206 um2), and the model filter carries the same resistors.

In the clean-clone run of commit f759023 (`.ci/run`, both configurations) the schematic gives 2.8012 MHz at ss_hot and 19.60 dB at +5 MHz at ff_cold, and the drawn core 20.18 dB at ff_cold with 35.12 dB of image rejection, as the runs above. That run's 40 mismatch samples with the core extracted give 25.31 dB in the worst sample and 18 below 30 dB, against 22.76 dB and 12 in the run of commit 371b513. The shorter segments renumber the extracted devices, so the seeded draws fall on other devices and the samples are other parts. On the schematic, whose devices keep their names, the worst sample went from 26.98 to 26.95 dB with 8 below 30 dB in both runs.
