# Image rejection under mismatch

The sign-off run of commit 71869cc (integrator_core extracted) gave 18.76 dB in the worst of 40 mismatch samples, a median of 27.41 dB and 26 samples below the 30 dB of the row.

## Where the image comes from

The 20-sample run of the `ca` bench, `signoff sim -j 4 signoff/cadbiquad.toml ca --corner tt --samples 20` on the cells of 71869cc, read by `python3 benches/ca_sigma.py FOLDER`, gives the sigma of each copy against the current it senses (schematic):

| copy | gain sigma | lag sigma |
|---|---|---|
| input gain of 5 (in_i into n1i) | 4.33% | 2.09 deg |
| ca1_i's +6 into n1q (non-inverting, through mirrors) | 4.55% | 0.43 deg |
| ca1_q's -6 into n1i (inverting) | 1.99% | 0.75 deg |
| ca1's +1 into n2 | 8.08% (I), 7.09% (Q) | 0.43, 0.79 deg |
| ca1's damping copy | 4.77% (I), 4.94% (Q) | 0.41, 0.75 deg |
| ca2's +6 and -6 | 2.22%, 2.15% | 0.29, 0.40 deg |
| ca2's -1 into n1 | 2.32%, 2.14% | 0.28, 0.40 deg |
| ca2's +1 into n2 | 5.37%, 5.29% | 0.29, 0.42 deg |

The plan of the second design asks for 0.35 to 0.85%. model/image.py is a linear model of the four node equations with each copy's gain and lag as its own error. With no error it gives the ideal biquad's 43.17 dB. A 1% gain error of one path's input gain alone gives an image 46.1 dB below the tone (half the error), 1 degree of its lag 41.2 dB, a 1% error of a +-6 of ca1 51.9 dB, of ca2 59.9 dB. `python3 model/image.py SIGMAS` with the sigmas above, I and Q drawn apart, gives an rms image 27.50 dB below the tone, against the 27.41 dB median of the 40 transistor samples. The input amplifiers carry 88% of that image power, ca1's +-6 9.4%, ca1's +1 2.2%, the rest under 0.5%.

The input amplifier's share has two parts. Its loop gain at 3 MHz is 2.25, since 1 pF on gn slowed it below the pole that the source's 1 pF puts at X (note on the input amplifiers' phase margin), so its copies lag 25 degrees, and a spread of its quiescent current between in_i and in_q spreads that lag: 2.09 degrees is a 9.5% spread of its crossing. Its gain sigma comes from an X stage of two units against five copy units and from the 1:2 mirrors of 0.42/0.5 um devices.

## Attempts

Each attempt is `signoff sim -j 4 signoff/cadbiquad.toml response --corner tt --samples 10` with integrator_core extracted, against samples 1 to 10 of the sign-off run of 71869cc (worst 23.89 dB, median 26.60 dB). A change of device sizes changes the kit's draws, so the samples are not the same devices from one attempt to the next, and a median of ten samples is uncertain by about 1.5 dB.

| attempt | change | worst of 10 | median | at tt (nominal): IRR, band, gain |
|---|---|---|---|---|
| 1 | input gain's mirrors 0.84/1 um, four times the area at half the density | 24.47 dB | 28.96 dB | 32.63 dB, 0.834 MHz, +0.46 dB |
| 2 | 1, with the input X stage and copies twice as wide at the same current (iq = 1) and 0.6 pF on gn instead of 1 pF | 23.14 dB | 27.95 dB | 32.21 dB, 0.819 MHz, +0.86 dB; phase margin of in_i 58.5 deg at ff_hot |
| 3 | 1, with 4 kOhm of res_high_po between each pin and X and no capacitor on gn | 27.83 dB | 31.92 dB | 32.78 dB, 0.823 MHz, -0.81 dB; phase margin of in_i 60.9 deg at ff_hot |

Attempt 2 widened the devices by two, which divides a finger's threshold spread by only 1.4, and kept the slow input loop. Attempt 3 takes the source's 1 pF off X, so the input loop needs no compensation and its lag, and the spread of that lag, falls. With the core extracted, attempt 3 also gave 29.71, 31.11 and 35.07 dB of nominal image rejection at ss_cold, ss_hot and ff_cold (28.13, 30.65 and 34.69 before), bands of 0.551, 0.404 and 1.087 MHz and gains of -0.43, +2.71 and -2.67 dB (`signoff sim -j 1 signoff/cadbiquad.toml response --corner C --samples 0`). The 4 kOhm takes a fifth of the input current at 3 MHz, so every gain is about 1.2 dB lower, which centres the spread of the gain row. Attempt 3 is built. In the sign-off run of commit 371b513 (`.ci/run` on a clean clone) the 40 samples give 22.76 dB at the worst (sample 36), a median of 31.20 dB and 12 samples below 30 dB, against 18.76 dB, 27.41 dB and 26 before. The 4 kOhm also raised the input-referred noise at tt from 7.90 to 8.83 nA, since it takes a fifth of the signal ahead of the input gain, and the separation at ss_cold fell from 37.63 to 35.34 dB.

## Reach

To keep 30 dB in every sample of 40, the rms image has to sit near 38 dB below the tone, which the model gives for sigmas of about 1% and 0.5 degree on the input gain and 2% on ca1's +-6. The units of every copy are pfet_01v8_lvt fingers of 6/1 um and nfet_01v8_lvt fingers of 1/1 um in weak to moderate inversion. With the kit's threshold spread of pfet_01v8_lvt (vth0 slope 9.8 to 13.9 mV um) a 6 um2 finger spreads its current by about 10%, and an X stage of two such fingers sets the reference of every copy. A sigma of 1% needs about a hundred times the area at the same density, or strong inversion at many times the gate capacitance, and either slows a loop whose gain at 3 MHz is already 7 instead of the plan's 36 to 44 under the 0.8 mW budget. The row stays in signoff/pending with its best figure.
