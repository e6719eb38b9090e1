# Quiescent current of the mid-rail follower

The class-AB follower of midrail_ref was biased as a diamond: a pfet source follower from the error amplifier into the gate of the nfet follower, and an nfet source follower into the gate of the pfet. Each shifter's source sat one Vgs away from the source of the follower it matched, so the two devices of a pair ran at body biases about 0.45 V apart, and the quiescent current moved with process and temperature. The amplifiers also draw a net DC current out of vcm. Each current_amp takes about 2.8 uA at tt through its replicas xcr and xcpr and returns about 0.95 uA through xncr, so vcm sources 4.4 uA at ss_cold, 11.2 uA at tt and 15.6 uA at ff_hot. With both effects the p side of the follower carried 0.10 uA at ss_cold, 0.47 uA at tt and 2.0 uA at ff_hot in the full filter, so vcm could hardly sink.

The follower now copies a stack of two diodes: an nfet xdn from na to m1 and a pfet xdp from m1 to nb, carrying 2 uA between the driver xps at the top and the sink xns at the bottom. The diodes are the follower's own fingers at a quarter of the count, and their sources sit on m1, within 40 mV of the follower's output. The pfets have their bodies on their sources, xdp in a well on m1 and xpo in a well on vo. Each pair therefore runs at one body bias, and the follower idles at 4.8 to 5.9 times the stack current over the corners (6.1 uA a side at ss_cold, 10.6 at tt, 17.4 at ff_hot, with no load): a little above the finger ratio of 4, because its drains sit further from its sources than the diodes' do. The error amplifier drives the gate of xps, which makes a second stage compensated by a Miller capacitor with a series resistor. The amplifier's output sees only a gate, so it rests on its mirror voltage, and the loop holds vcm within 0.1 mV of the divider at every corner.

Figures from the full filter on the schematic, with the current_amp of commit de2628a. The currents and the offset come from the headroom bench at ss_cold, tt and ff_hot, and from a working operating-point deck at ss_hot and ff_cold. The phase margin comes from the stability bench at ss_cold, tt and ff_hot, and at ss_hot and ff_cold from the same probe in a working deck at code 2.

| corner | n side (uA) | p side (uA) | vcm delivers (uA) | vcm offset (mV) | loop margin (deg) | p side before (uA) |
|---|---|---|---|---|---|---|
| ss_cold | 9.25 | 4.83 | 4.42 | -0.07 | 81.4 | 0.10 |
| tt | 18.83 | 7.66 | 11.16 | -0.05 | 72.7 | 0.47 |
| ff_hot | 28.78 | 13.19 | 15.60 | -0.04 | 70.6 | 1.99 |
| ss_hot | 17.06 | 6.83 | 10.23 | -0.06 | 77.2 | 0.55 |
| ff_cold | 20.35 | 8.27 | 12.08 | -0.05 | 69.7 | 0.40 |

A step of 20 uA drawn from vcm at tt moves it by at most -70.6 mV, and it returns to within 1 mV after 2.6 us, settling at -0.10 mV. A step of 20 uA pushed into vcm moves it by at most +83.1 mV, and it returns to within 1 mV after 3.1 us, settling at +0.03 mV. The diamond gave -88.5 and +129.3 mV, 5.0 and 5.5 us, and settled errors of -1.86 and +2.55 mV.

The noise of vcm in the filter at 3 MHz is 15.1 nV/rtHz at tt and 19.7 nV/rtHz at ff_hot, against 11.2 and 14.2 with the diamond. Most of it is the noise of bias_gen, carried into vcm by the replica currents of the six amplifiers. The same share appears when the block's own bias is made noiseless, and the diamond's bias path happened to cancel part of it. The gate of the sink xns is low-passed near 120 kHz and na is held by 3 pF; without them vcm had 31 nV/rtHz at tt. vcm enters every amplifier alike, and the noise bench moves from 8.164 to 8.196 nA at tt.
