# Mismatch of the output copies

The fixed-seed mismatch run of the response bench (40 samples at tt and 1.7 V) gives image rejection from 19.0 to 43.2 dB, with 23 samples below 30 dB, in `.ci/run` on a clean clone of commit 128de7e. In the run before the change of the output mirrors the bandwidth spread from 0.14 to 1.08 MHz and the gain at 3 MHz from -1.7 to +9.4 dB over the samples, so the damping moves by most of its value.

The output copies run at 2.5 uA per unit in weak inversion, where a threshold error of a few mV changes the current by 15 to 30% on devices of under 1 um2. The damping of the filter is set by the difference of R's loss and the +1 copy of ca2 on N2, and by the -0.414 copy of ca1 on N1, so an error of that size in one copy changes the damping of the whole filter.

The row stays open. Matching needs either much more area on the damping and cross-coupling copies, which slows the gate lines, or more overdrive, which costs swing at 1.7 V.
