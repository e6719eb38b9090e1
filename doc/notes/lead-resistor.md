# Lead resistor in series with the integrating capacitors

The first cut's damping was short of nominal at every corner: the band was 0.80 to 0.89 MHz and the gain at 3 MHz +1.9 to +3.5 dB. The CA's copies lag the sensed current, and the +-6 couplings turn that lag into negative damping. Widening the bias mirrors raised the CA's loop gain and made Z_x more inductive, which took the band to 0.76 to 0.90 MHz with up to +4.0 dB.

A res_high_po resistor Rs in series with every integrating capacitor, fixed part and trim bank together, gives the node impedance a lead of 2 pi f Rs C that cancels the lag. It was tried between the node and the capacitors in a working copy of the cells and is not built into the design.

## Value

The kit model of res_high_po adds a head of about 115 Ohm at 2.85 um width (345.8 Ohm/sq over the width plus 0.156 um) and lengthens the body by 0.247 um. A 2.85 by 0.3 um device is therefore 177 Ohm, and nothing at that width is below about 150 Ohm. The sweep below uses the kept CA with the +6 non-inverting copies 5.5% narrow, through `signoff sim signoff/cadbiquad.toml response --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0` in a working copy of the cells. Worst figures over the five corners:

| Rs | band (MHz) | gain at 3 MHz (dB) | image rejection (dB) | attenuation at 5 MHz (dB) |
|---|---|---|---|---|
| none | 0.76 to 0.90 | +1.6 to +4.0 | 36.97 (ss_cold) | 22.8 |
| 177 Ohm | 0.88 to 0.99 | -1.27 to +0.46 | 35.42 (ff_cold) | 20.45 (ff_hot) |
| 203 Ohm | 0.89 to 1.00 | -1.65 to -0.03 | 35.42 (ss_cold) | 20.21 (ff_hot) |
| 243 Ohm | 0.90 to 1.02 | -2.24 to -0.78 | 35.09 (ss_cold) | 19.74 (ff_hot) |

At 177 Ohm the band is 1.0 MHz within 10% at four corners and 12% narrow at ss_cold, and the gain is within 1 dB except at ff_hot (-1.27 dB). ss_cold wants more lead than ff_hot because the CA is slowest there, and one resistor cannot serve both.

Restoring the band costs image rejection. The narrow band of the first cut rejected the image by more than the ideal response (43.2 dB) would. With the band right, an I/Q amplitude error of the output adds to the ideal image directly. The output amplitudes of I and Q differ by +2.6% at ss_cold and -1.6% at ff_cold, which leaves 35.4 dB on the weaker output (the note on the balance of the cross-couplings). The input-referred noise rises from 5.18 to 5.77 nA at tt and from 6.51 to 7.17 nA at ff_hot for the same reason: the peak that the lead removes had raised the signal gain more than the noise.

## Not built

These runs used the transistors written with nf, before the note on multi-finger devices. With the fingers written out and integrator_core extracted, the wiring of the core's gate lines slows ca1 further, and at ss_cold the band falls to 0.16 MHz with +8 dB at 3 MHz (`signoff run signoff/cadbiquad.toml`). The lead that N1 needs there is several times the one above and depends on the drawn core, so the resistor waits for the damping to be worked out on the extracted core. The item stands in signoff/pending as damping.

## On the extracted core

The lead was then tried on the extracted filter without drawing it. In copies of the response run's netlists (`signoff sim signoff/cadbiquad.toml response` with integrator_core extracted), the top plates of every capacitor of a node, fixed and trim, were moved to a new node behind a res_high_po of 2.85 um width, and the decks were run by ngspice and measured by `python3 -m measure.response`. These decks were not kept.

| lead on N1 | lead on N2 | ss_cold band (MHz) | ss_cold image rejection (dB) | worst elsewhere |
|---|---|---|---|---|
| none | none | 0.16 | 33.34 | trim cover -6.18% (ff_cold) |
| 300, 600 or 1000 Ohm | none | 0.35, 0.30 or 0.15 | 33.8, 34.1 or 33.1 | not run |
| none | 200 Ohm | 0.41 | 32.65 | trim step 15.9% (tt), cover -4.18% (ff_cold) |
| none | 300 Ohm | 0.90 | 32.31 | trim step 20.0% (ss_cold), attenuation at 5 MHz 19.2 dB (ff_cold) |
| none | 400 Ohm | 1.07 | 31.97 | trim step 13.2% (ss_cold), attenuation at 5 MHz 18.3 dB (ff_cold) |
| 600 Ohm | 600 Ohm | 1.21 | 30.05 | not run |

A lead on N2 restores the band at the slow corners, where a lead on N1 does not. But the image rejection at ss_cold falls as the damping returns, because with the band right the I/Q amplitude error of +2.3% sets it, and the trim steps grow past 12% because the lead moves the edges of the band unevenly from code to code. No lead value meets both rows, and none is built. The image rejection at ss_cold needs the balance of the +-6 couplings over the corners first.
