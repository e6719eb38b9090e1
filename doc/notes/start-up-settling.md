# Settling after the supply ramp at ss_cold

The startup bench ramps vdd from 0 to its corner value in 2 us with every node at 0 V, and reads the reference current of bias_gen 20 us after the ramp (22 us). It also compares vcm, the X node of every CA, the four integrator nodes and both outputs at 22 us with the operating point that `op` finds at the same trim code, and prints the largest departure as startup_offset_mv.

At tt, ff_hot, ss_hot and ff_cold every node is within 0.03 mV of its operating point. At ss_cold the departure is 48 mV, on N1I, and vcm is still 6.8 mV low (`signoff sim -j 1 signoff/cadbiquad.toml startup --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0`, integrator_core extracted).

## Cause

The same deck run to 60 us at ss_cold, with vcm, N1I, N2I, the X node of ca1_i and the reference current written out, shows that the beta multiplier starts late. Its current stays near 2 nA until about 13 us and reaches half its final 1.35 uA at 13.8 us, 11.8 us after the ramp has ended. The start-up device is one nfet_01v8_lvt diode from vp to vn (note on the start-up of the beta multiplier). At 1.7 V and -40 C it lifts vn so slowly that the loop leaves its zero-current state only after the ramp has long ended. Every other block waits for the bias. vcm then slews up through the output filter of midrail_ref and is within 1 mV of its operating point at 25.1 us. N1I and N2I, which follow vcm through the lightly damped filter at that corner, are within 10 mV at 24.8 us. By 50 us every node is within 0.1 uV of its operating point, so the circuit reaches the same state and does not latch.

The bias row itself is met (1.35 uA at 22 us), because the reference has settled by 14.2 us.

## Fix

None is built. The figure stands in signoff/pending as startup_settling. A start-up device that passes more current at ss_cold (a wider or second lvt diode, or a start-up branch that pulls vn from a resistor to vdd and is switched off by the running current) would bring the bias up within the ramp. That changes bias_gen and comes with the next change of the CA.

## The second design's gp lines

In the second current amplifier gp takes its DC from a replica through 1.39 MOhm (xrb, res_high_po 0.35 by 1500 um) into the 2 to 4 pF of the coupling capacitor, a time constant of 3 to 7 us. startup_offset_mv is 5.1 mV at tt and 11.4 mV at ss_cold in the sign-off run of commit 371b513, and after a large signal the input amplifier's copies still drift by 0.2% per 2 us window 20 us later at ss_cold (the ca bench now settles 30 us). One attempt shortened xrb to 320 um (about 0.3 MOhm). At ss_cold with integrator_core extracted (`signoff sim -j 1 signoff/cadbiquad.toml response --corner ss_cold --samples 0`, and the same for startup and ca) startup_offset_mv fell to 5.86 mV and the ca bench settled in 12 us, but the faster coupling changed the copies' lag: the code went from 1 to 0, the band from 0.536 to 0.489 MHz, the gain from -0.24 to -1.07 dB and the trim cover from 7.5 to 2.3%. It was not kept without a run at the other corners; the row stands in signoff/pending as startup_settling.
