# Offset of the mid-rail follower

The first midrail_ref buffered the divider with a diamond class-AB follower and no loop. Its output sits off the divider by the difference of a pmos Vsg and an nmos Vgs, which was -50 to -170 mV over the corners with the 12 uA that the six replicas draw. Through the 20 kOhm source resistors that offset drives several uA of DC into each input, which the input gain of 4 multiplies. These were block runs of bias_gen and midrail_ref, in working decks that were not kept.

The follower is now driven by an error amplifier that compares vcm with the divider, and a 4 kOhm, 40 pF filter sits inside the loop to keep the follower noise out of the band. The headroom bench gives a vcm offset of -0.4 mV at ss_cold and +1.1 mV at ff_hot. In the block run the noise of vcm was 4.6 nV/rtHz at 3 MHz at tt and 5.3 nV/rtHz at ff_hot.
