# Crossings of process, supply, temperature and passives

The five sign-off corners pair slow transistors with high res_high_po and MIM values and fast transistors with low ones. The specification's ranges also allow the other pairings, and the other supply at each end of temperature. Before the corners count as closed, the shortest bench of each block is run once at the four crossings below, on the schematic of every block and outside CI.

| crossing | process | vdd | temperature | res and cap |
|---|---|---|---|---|
| ss_rc_low | ss | 1.7 V | -40 C | low |
| ff_rc_high | ff | 1.9 V | 85 C | high |
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ss_cold_high | ss | 1.9 V | -40 C | high |

ss_rc_low is run at -40 C and 1.7 V. res_high_po is lowest when cold, so this is the lowest RC product of the whole range and the trim bank must reach its top code. Slow devices at -40 C and 1.7 V also have the least headroom, and the beta multiplier gives its largest current when R is low. ff_rc_high is run at 85 C, where res_high_po is highest, so code 0 must still reach 3 MHz. ff_hot_low and ss_cold_high keep the passives of ff_hot and ss_cold and change only the supply.

| block | bench |
|---|---|
| trim_bank and the whole filter's function | response |
| bias_gen | startup |
| midrail_ref and the operating points | headroom |
| every CA loop | stability |

## Running

    make crossings

The configuration is benches/crossings.toml. It includes the locked limits, so each row is judged against the specification's own limit, and it is never run by `signoff run`. The target runs `signoff sim` for one bench at one crossing at a time, with no mismatch samples, and prints a table of the rows, a table of the figures that no row judges and a list of any bench that did not run. Logs and run folders are kept in build/crossings/. A missed row is only printed, while a bench that did not run fails the target.

The stretch row image_rejection_typical appears at every crossing because `--corner` replaces the corners of each row. The specification states it at typical only.

## Results

The tables below come from `make crossings` on the schematic of every block, with the cells of commit c5c0d6d.

| row | limit | ss_rc_low | ff_rc_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|---|
| image_rejection | at least 35 dB | 33.32 dB, missed | 35.83 dB, met | 38.49 dB, met | 43.48 dB, met |
| image_rejection_typical (stretch) | at least 40 dB | 33.32 dB, missed | 35.83 dB, missed | 38.49 dB, missed | 43.48 dB, met |
| centre_frequency | 2.79 to 3.21 MHz | 3.126 MHz, met | 2.839 MHz, met | 3.071 MHz, met | 3.143 MHz, met |
| attenuation_5mhz | at least 20 dB | 24.33 dB, met | 25.08 dB, met | 21.37 dB, met | 25.34 dB, met |
| attenuation_6mhz (stretch) | at least 30 dB | 31.75 dB, met | 31.65 dB, met | 28.39 dB, missed | 33.14 dB, met |
| trim_step | at most 12% | 11.87%, met | 11.67%, met | 11.57%, met | 11.68%, met |
| trim_cover | at least 0% | -4.209%, missed | -5.382%, missed | 17.26%, met | 17.02%, met |
| phase_margin | at least 55 deg | 69.54 deg, met | 79.06 deg, met | 80.13 deg, met | 75.33 deg, met |
| startup | at least 1 uA | 2.147 uA, met | 1.782 uA, met | 2.769 uA, met | 1.412 uA, met |

| figure | ss_rc_low | ff_rc_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|
| trim code | 7 | 0 | 4 | 1 |
| bandwidth (MHz) | 0.889 | 0.853 | 0.947 | 0.850 |
| lowest phase margin | in_i, in_q | in_i, in_q | in_i, in_q | in_i, in_q |
| lag of ca1's -6 less its +6 at 3 MHz, lag_diff_deg (deg) | -1.11 | -1.39 | -1.25 | -1.03 |
| vcm less the divider (mV) | -0.76 | 1.97 | -0.77 | 0.95 |
| X of ca1_i above vcm (mV) | 30.0 | -6.5 | 4.6 | 14.9 |
| X of in_i above vcm (mV) | 28.0 | -7.2 | 2.8 | 13.7 |

The headroom bench finds these devices in the linear region. The figure is |Vds| less |Vdsat| in volts, and a blank means that the device has room.

| device | ss_rc_low | ff_rc_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|
| replica sink xn5 of in_i and of ca1_i | -0.100 | | | |
| gp line load xpl of in_i | | -0.213 | -0.269 | |
| gp line load xpl of ca1_i | | -0.217 | -0.279 | |
| amplifier tail xnt of midrail_ref | -0.134 | -0.062 | -0.216 | -0.005 |
| level-shift source xps of midrail_ref | -0.268 | -0.217 | -0.415 | -0.125 |

## What fails

ss_rc_low misses two binding rows. Image rejection is 33.3 dB, and the trim cover is -4.2% because code 7, the most capacitance, still centres at 3.126 MHz. ff_rc_high misses the trim cover (-5.4%, with code 0 centred at 2.839 MHz), and its image rejection is 0.8 dB above the limit. The centre after trim stays within 7% of 3 MHz at every crossing, and bias_gen, midrail_ref and every CA loop work at all four. ff_hot_low and ss_cold_high meet every binding row.

The trim misses come from the transistors. The sign-off corners ff_cold and ss_hot have the same passives and temperature as ss_rc_low and ff_rc_high, and differ only in process and supply. `signoff sim signoff/cadbiquad.toml response --corner ff_cold,ss_hot --samples 0` gives these centres (MHz) at the end codes, against the crossings' own.

| code | ff_cold | ss_rc_low | ss_hot | ff_rc_high |
|---|---|---|---|---|
| 0 | 5.354 | 5.678 | 3.007 | 2.839 |
| 7 | 2.957 | 3.126 | 1.654 | 1.562 |

Every code centres 5.7 to 6.1% higher on ss transistors at 1.7 V than on ff transistors at 1.9 V. The sign-off corners pair ss with high RC and ff with low RC, where this shift works against the RC spread, and there code 0 reaches 3.007 MHz at ss_hot and code 7 reaches 2.957 MHz at ff_cold. At the crossings the shift and the RC spread add, and the eight codes no longer reach 3 MHz.

The loss of image rejection at ss_rc_low (33.3 dB, against 37.1 dB at ff_cold in the same run) is not explained by these runs. The same crossing puts the replica sink of the input CA and of ca1 in the linear region, and X sits 28 to 30 mV above vcm, against 23 mV at ss_cold in the note on devices in the linear region at the headroom corners.

None of these misses is mended yet. The runs are repeated with `make crossings` after each change to the current amplifier or the trim bank.

## After the bias rework and the finger-by-finger schematics

`make crossings` on commit d3bb436's cells (the stability bench again with `signoff sim -j 4 benches/crossings.toml stability --corner ss_rc_low,ff_rc_high,ff_hot_low,ss_cold_high --samples 0`, after its cell list was given the output-copy cells) gives these figures. The crossings configuration keeps integrator_core on its schematic, so they are schematic figures.

| row | ss_rc_low | ff_rc_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|
| image rejection (at least 35 dB) | **32.50 dB, missed** | 37.56 dB | 42.00 dB | 42.33 dB |
| centre frequency | 2.954 MHz | 3.082 MHz | 2.898 MHz | 2.976 MHz |
| attenuation at +5 MHz | 27.05 dB | 24.97 dB | 26.08 dB | 29.29 dB |
| trim step (at most 12%) | 11.85% | 11.82% | 11.51% | **12.19%, missed** |
| trim cover (at least 0%) | 1.54% | 2.75% | 9.57% | 11.30% |
| phase margin, lowest | 72.46 deg | 74.79 deg | 74.75 deg | 77.29 deg |
| startup | 2.091 uA | 1.819 uA | 2.824 uA | 1.374 uA |

The stretch row at +6 MHz is met at every crossing (32.3 dB at worst, ff_rc_high). In midrail_ref the tail sink is 27 mV short at ff_hot_low and the level-shift source is short at every crossing (0.04 to 0.28 V), and X sits 23.8 mV above vcm at ss_rc_low. The two misses stand in signoff/pending under crossings. The trim cover misses of the first cut at ss_rc_low and ff_rc_high are gone, while the five sign-off corners now miss trim cover at ff_cold with the extracted core.

## After the trim range was re-centred

The fixed part of each node went to 18 units and R to 24.95 kOhm (note on the trim range). The response bench alone was run again at the four crossings (`signoff sim benches/crossings.toml response --corner ss_rc_low,ff_rc_high,ff_hot_low,ss_cold_high --samples 0`, core on its schematic). ss_rc_low now reaches 3 MHz (cover 7.43%, code 6), and the trim step at ss_cold_high is 11.31%. ff_rc_high still misses the cover (-5.90%, code 0 at 2.823 MHz), and the image rejection at ss_rc_low is 32.56 dB. The other benches were not run again.
