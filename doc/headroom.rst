Headroom
========

The table gives the operating point of every branch of the input CA in_i, of ca2_i and of the shared blocks at the two headroom corners, from ``signoff sim signoff/cadbiquad.toml headroom --corner ss_cold,ff_hot --samples 0`` on commit a915fb6's cells. Transistors are written one line a finger, so Id is the current of one finger. The margin is the drain-source voltage less the kit's Vdsat. ca2_i stands for every filter CA because the first pair's amplifiers are extracted in that run and have no device names to read.

.. include:: headroom_table.rst

Every CA branch keeps a positive margin at ss_cold, where the replica sink is now four times wider (it was 34 mV short). At ff_hot the gp line load is 11 to 19 mV short, against 0.27 V before the bias mirrors were widened and their pfet resistors cut to 0.14 V.

In midrail_ref the amplifier tail is mended by the wider input pair. The level-shift source xps is still 0.12 V short at ss_cold and 0.21 V at ff_hot, because its drain sits one follower Vgs above vcm while the follower sources the 12 uA that the six replicas draw from vcm. The loop still holds vcm within 0.5 mV of the divider.

X sits 20 mV above vcm at ss_cold and 11 mV below it at ff_hot. The replica diode runs at its own Vgs from drain to source, while the common-gate device has only a few hundred millivolts across it, and on 0.5 um channels that difference shifts their Vsg apart.
