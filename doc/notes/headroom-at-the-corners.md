# Devices in the linear region at the headroom corners

The headroom bench (`signoff sim signoff/cadbiquad.toml headroom --corner ss_cold`, and the same at ff_hot) shows three groups of devices whose drain voltage is below the kit's Vdsat. doc/headroom.rst gives the table.

The replica sink xn5 of every CA is 34 mV short at ss_cold. Its source degeneration takes about 0.15 V, and the replica diode leaves only vcm less one pfet_01v8_lvt Vsg for the drain. X then sits 23 mV above vcm, and about 1 uA of DC flows into each input through the source resistor.

The gp line load xpl is 0.28 V short at ff_hot. There the X-stage pfet needs only 0.34 V of Vgs, so gp sits close to vdd, and the 0.2 V of degeneration leaves the load no room.

In midrail_ref the amplifier tail and the level-shift source run in the linear region at both corners, because the follower's gate must sit a full nfet Vgs above vcm plus the drop of the output filter. The loop still holds vcm within 1.1 mV.

None of these is fixed yet. Every row still passes at those corners except the ones listed in signoff/pending, and the fixes (less degeneration on these devices only, or a wider replica at the same density as the common-gate input) move the noise and the input impedance, so they wait for the next change to the CA.
