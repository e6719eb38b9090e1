# Linearity sweep from 0.05 uA

The linearity bench applies a +3 MHz quadrature tone to in_i and in_q at vdd 1.7 V, after the trim search, at a list of peak amplitudes. Each amplitude is one 8 us transient of the whole filter. measure.linearity takes the THD of out_i and out_q from harmonics 2 to 9 in the last half of each run, and in_1pct_ua is the amplitude at which the worse output reaches 1%, interpolated on log scales. It also prints thd_pct_at_5ua and gain_change_db_5ua, the change of the output per uA of input from 0.5 to 5 uA. The gain is taken from the smaller of the two outputs' fundamentals at each amplitude.

## Sweep

The list started at 0.5 uA, where THD was already above 1% at tt, ss_cold and ss_hot, so the row printed no figure there. It now holds 0.05, 0.1, 0.2, 0.5, 1, 2, 5 and 10 uA, eight transients against ten before. The highest THD at 0.05 uA over the five corners is 0.68% at ss_cold, where 1% is reached at 0.079 uA.

The table comes from `signoff sim -j 1 signoff/cadbiquad.toml linearity --corner CORNER --samples 0` on the working tree before commit, with integrator_core extracted from its drawn layout.

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| trim code | 3 | 1 | 5 | 0 | 7 |
| THD at 0.05 uA (%) | 0.160 | 0.678 | 0.087 | 0.325 | 0.114 |
| THD at 0.5 uA (%) | 1.315 | 3.094 | 0.805 | 1.988 | 0.997 |
| in_1pct_ua (uA peak) | 0.349 | 0.079 | 0.656 | 0.151 | 0.502 |
| thd_pct_at_5ua (%) | 2.97 | 2.88 | 3.14 | 3.46 | 2.80 |
| gain_change_db_5ua (dB) | -6.55 | -8.22 | -3.32 | -8.71 | -4.52 |
| bench time (min) | 5.2 | 4.6 | 5.0 | 5.1 | 3.6 |

The row is now missed with a figure at every corner, 8 to 63 times below its 5 uA. Below 0.5 uA the second harmonic dominates and grows in proportion to the amplitude (0.159, 0.332 and 0.635% at 0.05, 0.1 and 0.2 uA at tt), as a second-order term of the circuit does. The gain already compresses there. At 0.5 uA the smaller output is 1.1 dB below its gain at 0.05 uA at tt, and 2.8 dB below at ss_hot.

Each transient takes 19 to 28 s of ngspice analysis at tt on one core, read with `rusage time` in a copy of the deck, and 21 to 53 s of wall time at the five corners while other simulations shared the machine. The bench times above include the extraction of the core and the trim search.

## Numerical check

THD at the smallest amplitudes was checked at tt against the solver's tolerance. A copy of the configuration outside the project set `options = "reltol=1e-5"` under [spice], and ran a copy of the deck with 0.02, 0.05 and 0.5 uA. The project's runs keep ngspice's default reltol of 1e-3. Both keep the deck's 2 ns limit on the time step. The figures at 1e-3 come from the same copy of the deck with amplitudes from 0.02 to 5 uA.

| input (uA peak) | THD at reltol 1e-3 (%) | THD at reltol 1e-5 (%) | out_i fundamental at either (mV) |
|---|---|---|---|
| 0.02 | 0.0555 | 0.0555 | 0.0765 |
| 0.05 | 0.1597 | 0.1596 | 0.1909 |
| 0.5 | 1.3149 | 1.3152 | 1.688 |

THD moves by 0.0003 percentage points at most and the fundamental by less than 0.01%. The numerical floor therefore lies far below the 0.16% at 0.05 uA, and the distortion there is the circuit's.
