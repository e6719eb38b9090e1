Headroom
========

The headroom of every branch is read from its operating point at the two headroom corners, ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 85 C). The first table gives every branch of the input CA in_i, of ca2_i and of the shared blocks. The second gives the X node of every CA against vcm, the currents of the midrail_ref follower and the start-up of bias_gen.

Both tables come from the headroom bench on the cells in this tree, run as ``signoff sim -j 1 signoff/cadbiquad.toml headroom --corner ss_cold --samples 0`` and the same at ff_hot, and written by ``doc/headroom.py`` from the two logs. Every block was on its schematic except integrator_core, which was extracted from build/layout/integrator_core.gds. The operating point is taken at the trim code that the bench's own search applies. Transistors are written one line a finger, so Id is the current of one finger. The margin is the drain-source voltage less the kit's Vdsat. ca2_i stands for every filter CA because the amplifiers of the drawn core have no device names to read in the extracted netlist, and the X nodes of ca1_i and ca1_q are read from the labels of the drawn core.

.. include:: headroom_table.rst

Current amplifiers
------------------

Every CA branch keeps a positive margin at ss_cold, where the replica sink xn5 is the closest at +0.024 V. At ff_hot the gp line load xpl is 0.019 V short of its Vdsat in in_i and 0.011 V in ca2_i. The X stage then holds gp only 0.331 and 0.340 V below vdd, and the load's source sits lower still by the drop on its degeneration resistor.

X sits 18.2 to 20.4 mV above vcm at ss_cold and 10.2 to 11.3 mV below it at ff_hot, alike in the schematic CAs and in the extracted ca1_i and ca1_q. The common-gate device and its replica run at the same current a finger (0.64 and 0.66 uA at ss_cold) but not at the same drain voltage. The replica diode has its own Vgs across it, and the common-gate device its Vdsat and margin. On 0.5 um channels the drain voltage moves Vsg, and the two Vsg differ by the offset of X, 0.624 against 0.606 V at ss_cold and 0.235 against 0.246 V at ff_hot.

Shared blocks
-------------

Each output of bias_gen sinks 1.36 uA at ss_cold and 2.91 uA at ff_hot, and every branch above follows that spread. The start-up diode xs1 is off while the bias runs. vp sits 297.1 mV below vn at ss_cold, but 39.3 mV above it at ff_hot, where the diode carries 0.42 pA against 1.43 uA in each finger of the beta multiplier's mirror.

In midrail_ref the amplifier tail keeps +0.078 V at ss_cold and +0.048 V at ff_hot. The level-shift source xps is 0.072 V short at ss_cold and 0.144 V at ff_hot, because its drain sits one follower Vgs and the drop on the output resistor above vcm, while the follower sources the current that the six replicas draw from vcm, 7.91 uA at ss_cold and 17.50 uA at ff_hot. The p side of the follower is nearly off at rest, with 0.06 uA in all its fingers at ss_cold and 1.97 uA at ff_hot against 7.97 and 19.47 uA on the n side. vcm sits 0.4 mV above the bench's mid-rail at ss_cold and 1.4 mV at ff_hot.
