# Start-up of the beta multiplier

The beta multiplier has a stable state at zero current. Its start-up is a diode from the pmos gate line vp to the nmos gate line vn. With the supply ramped from 0 V in 2 us and every node at 0 V, a stack of two standard-threshold diodes (W 0.42 um, L 8 um) left the reference below 1 nA at every corner, and one standard diode still failed at ss_cold, where vp sits only one pfet threshold below 1.7 V. These were block runs of bias_gen with its seven loads, in working decks that were not kept.

The start-up is now one nfet_01v8_lvt diode (W 0.42 um, L 1 um). Running, vp sits below vn at every corner, so the diode is off. The startup bench reads 1.39 uA at ss_cold and 2.81 uA at ff_hot in `signoff run signoff/cadbiquad.toml`.
