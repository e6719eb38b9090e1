# Mismatch of the output copies

The fixed-seed mismatch run of the response bench (40 samples at tt and 1.7 V) gives image rejection from 19.0 to 43.2 dB, with 23 samples below 30 dB, in `.ci/run` on a clean clone of commit 128de7e. In the run before the change of the output mirrors the bandwidth spread from 0.14 to 1.08 MHz and the gain at 3 MHz from -1.7 to +9.4 dB over the samples, so the damping moves by most of its value.

The output copies run at 2.5 uA per unit in weak inversion, where a threshold error of a few mV changes the current by 15 to 30% on devices of under 1 um2. The damping of the filter is set by the difference of R's loss and the +1 copy of ca2 on N2, and by the -0.414 copy of ca1 on N1, so an error of that size in one copy changes the damping of the whole filter.

The row stays open. Matching needs either much more area on the damping and cross-coupling copies, which slows the gate lines, or more overdrive, which costs swing at 1.7 V.

## Attempts

Each attempt is the 40-sample run of the response bench at tt and 1.7 V, `signoff sim -j 2 signoff/cadbiquad.toml response --corner tt --samples 40`, in a working copy of the cells. The `ca` bench's 20-sample run of the first cut (`signoff sim -j 2 signoff/cadbiquad.toml ca --corner tt --samples 20`, then `python3 benches/ca_sigma.py`) puts the sigma of the +-6 copy gains at 3.9 to 6.9%, of the gain-4 copy at 4.4% and of Z_x at 8.3 to 14.4%.

| attempt | change | worst sample | median | samples below 30 dB |
|---|---|---|---|---|
| 1 | wider bias mirrors, a trial lead resistor of 177 Ohm, +6 copies 5.5% narrow (nf devices) | 18.42 dB (sample 33) | 27.18 dB | 24 |
| 2 | attempt 1 with the X stage, the translinear references and the gain-4 copies of in_i and in_q at L = 1 um (twice the area at the same current), their line capacitors cut from 12 to 10 um | 20.72 dB (sample 39) | 28.97 dB | 27 |
| 3 | attempt 1 with the X stage, the references and every copy of ca1_i and ca1_q at L = 1 um | 17.84 dB (sample 39) | 28.62 dB | 26 |

Twice the area on the input gain or on ca1 moves the distribution by about a decibel. Attempt 3 also slows ca1's loop, which leaves a band of 0.66 MHz and 32.7 dB of image rejection at ss_cold in the nominal run, so it cannot be kept whatever its mismatch. The spread comes from many copies at once: ca2's damping and cross-coupling copies, the +1 couplings and the output copies each carry 4 to 12% of sigma. The plan's estimate of the area needed (0.7% on the input gain and ca1, 4% on the rest) is about forty times today's on the matched lines, which the loops cannot drive within the power limit. The row stays open. The design as committed, written finger by finger with integrator_core extracted, gives 20.10 dB in the worst sample (sample 32), 25 of 40 below 30 dB (`signoff run signoff/cadbiquad.toml`).

## After the trim range was re-centred

With the fixed part at 18 units and R at 24.95 kOhm (note on the trim range), the sign-off run of commit 1230721 gives 17.50 dB in the worst sample (sample 19), a median of 27.6 dB and 28 samples below 30 dB, against 20.10 dB, 29.2 dB and 25 in the run of a915fb6. The samples draw the same seeds, but each is trimmed to its own code, and the codes chosen moved with the range. Which copies set the worse samples was not analysed. The row stays in signoff/pending.
