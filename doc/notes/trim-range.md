# Trim range on the drawn core

## Failure

With integrator_core drawn, extracted and written finger by finger, the eight codes no longer reached 3 MHz at ff_cold: code 7, the most capacitance, centred at 3.185 MHz, and trim_cover was -6.18% (`signoff run signoff/cadbiquad.toml` on commit a915fb6). The other end had room: code 0 centred at 3.30 MHz at ss_hot (cover 9.97%), and the trim step was 11.56 to 11.99%.

## Cause

Two things widen the spread of the centre frequency beyond the RC spread of the plan (0.733 to 1.315, a ratio of 1.79):

- The transistors move every code by about 6%: on ss at 1.7 V the codes centre 5.7 to 6.1% higher than on ff at 1.9 V (note on the crossings). At ss_hot and ff_cold this shift works against the RC spread, so the five corners span less than the RC alone, but the whole range was centred too high for ff_cold.
- At the slow corners the centre frequency falls faster than 1/C. At ss_hot, from code 0 to code 7 the capacitance rises by 31/17 and the centre falls by 1.95, an exponent of 1.11. The lag of ca1 that collapses the damping there (note on the damping of the extracted core) grows with the centre frequency. So the first step at ss_hot is larger than the ratio of capacitances (11.76%).

The span that the codes reach is set by the fixed part F (in units) against the 14 units of the bank: ((F + 14)/F)^1.11 at ss_hot, while the first step is ((F + 2)/F)^1.11 - 1.

## Attempts

Each run is `signoff sim signoff/cadbiquad.toml response --corner ... --samples 0`, with integrator_core extracted from `make layout`, in a clone of the project (/work/trial, not kept). The R of both integrators changes together: the core's eight segments and the single resistor of N2 in complex_biquad.

| attempt | R at tt | fixed part | trim_cover | largest trim step |
|---|---|---|---|---|
| before | 24.18 kOhm | 17 units | -6.18% (ff_cold), 9.97% (ss_hot) | 11.99% (ss_hot) |
| 1 | +8.1% (segments 27.42 um) | 17 units | 2.01% (ff_cold), 1.71% (ss_hot) | 12.40% (ss_hot), missed |
| 2 | +2.8% (segments 26.02 um) | 18 units | 0.21% (ff_cold), 0.98% (ss_hot) | 11.66% (ss_hot) |
| 3, kept | +3.2% (segments 26.12 um), 24.95 kOhm | 18 units | 0.58% (ss_hot) worst of five | 11.88% (ff_hot) worst of five |

Attempt 1 centres the range by R alone and the span covers both ends, but the first step at ss_hot passes 12%. Attempt 2 adds one unit to the fixed part. The first step falls by about 0.7 points, and the span falls with it, so R rises by only 2.8% to recentre. Attempt 3 moves R by 0.4% more to share the remaining room between ss_hot and ff_cold. The 18 units fill each node's four columns of the capacitor array, so its dummy goes and every part of either node has its centroid on the array's centre (note on the integrator core layout). The single capacitor of N2 becomes 69.66 um square, to match the 18 units (`ngspice -b layout/values.sp`).

Attempt 3 at the five corners (run of the working tree before commit):

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| code | 3 | 1 | 5 | 0 | 7 |
| centre (MHz) | 2.980 | 2.875 | 3.017 | 3.018 | 2.982 |
| trim_cover (%) | 28.65 | 6.75 | 12.35 | 0.58 | 0.62 |
| trim step (%) | 11.44 | 11.40 | 11.88 | 11.68 | 11.28 |
| image rejection (dB) | 43.12 | 32.97 | 42.13 | 38.17 | 40.23 |

trim_cover is met at every corner, with 0.6% to spare at each end. signoff/integrator_core.toml still passes DRC, LVS and core_phase_margin with the new array and segments (area 85413 um2).

## At the crossings

`signoff sim benches/crossings.toml response --corner ss_rc_low,ff_rc_high,ff_hot_low,ss_cold_high --samples 0`, with the core on its schematic:

| figure | ss_rc_low | ff_rc_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|
| code | 6 | 0 | 5 | 0 |
| trim_cover (%) | 7.43 | -5.90 | 15.02 | 1.68 |
| trim step (%) | 10.91 | 11.15 | 10.87 | 11.31 |
| image rejection (dB) | 32.56 | 39.06 | 41.81 | 41.83 |

ss_rc_low now reaches 3 MHz, and the trim step at ss_cold_high, 12.19% before, is met. ff_rc_high still centres code 0 at 2.823 MHz. There the 6% shift of the transistors adds to the RC spread: the spread that the codes must cover runs from ff_rc_high (code 0, 2.823 MHz) to ff_cold (code 7, 2.982 MHz), which needs a span about 5% wider than the eight codes give at a step under 12%. Three bits cannot cover it unless the transistor shift goes, which means less lag in ca1 at the slow corners. The case stands in signoff/pending under crossings.
