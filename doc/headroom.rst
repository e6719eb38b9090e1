Headroom
========

The headroom of every branch is read from its operating point at the two headroom corners, ss_cold (1.7 V, -40 C) and ff_hot (1.9 V, 85 C). The first table gives every branch of the input CA in_i, of ca2_i and of the shared blocks. The second gives the X node of every CA against vcm, the currents of the midrail_ref follower and the start-up of bias_gen.

Both tables come from the headroom bench on the cells of commit fedcdbc, run as ``signoff sim -j 1 signoff/cadbiquad.toml headroom --corner ss_cold --samples 0`` and the same at ff_hot, and written by ``doc/headroom.py`` from the two logs. Every block was on its schematic except integrator_core, which was extracted from build/layout/integrator_core.gds. The operating point is taken at the trim code that the bench's own search applies. Transistors are written one line a finger, so Id is the current of one finger. The margin is the drain-source voltage less the kit's Vdsat. ca2_i stands for every filter CA because the amplifiers of the drawn core have no device names to read in the extracted netlist, and the X nodes of ca1_i and ca1_q are read from the labels of the drawn core.

.. include:: headroom_table.rst

Current amplifiers
------------------

Every signal branch of the CAs but one keeps a positive margin at both corners. The cascodes of the non-inverting copies are the closest: at ss_cold the p cascode of ca2_i's +6 (xpc1) keeps +0.016 V and the n cascode of the gain-5 copy +0.033 V, and the n cascode of ca2_i's +6 (xnc1) is 0.041 V short. The common gate xcg keeps +0.166 V in ca2_i at ss_cold and +0.201 V in in_i at ff_hot. Three bias branches are short of their Vdsat: at ss_cold the replica sink xnr by 0.074 V, the vcp sink xncp by 0.061 V and the vcn source xpcn by 0.039 V, and at ff_hot xpcn by 0.031 V. The replicas set DC levels only, so a short sink moves a bias voltage a little and carries no signal; these branches and the short cascode are listed as headroom in signoff/pending.

X sits 26.0 to 35.7 mV above vcm at ss_cold and 24.0 to 30.4 mV below it at ff_hot, alike in the schematic CAs and in the extracted ca1_i and ca1_q. The replica xcr runs at twice the density of the common gate xcg to make up for its larger drain voltage, which balances X at tt but not at the two headroom corners. Through the 4 kOhm and the 20 kOhm source the offset of in_i drives about 1.1 uA of DC into the input CA at ss_cold, and its X stage then runs 1.07 uA in each p finger against 0.44 uA in each n finger.

Shared blocks
-------------

Each output of bias_gen sinks 1.36 uA at ss_cold and 2.91 uA at ff_hot, and every branch above follows that spread. The start-up diode xs1 is off while the bias runs. vp sits 297.1 mV below vn at ss_cold, but 39.3 mV above it at ff_hot, where the diode carries 0.42 pA.

The follower of midrail_ref sources the current that the CAs' replicas draw out of vcm, 4.42 uA at ss_cold and 15.60 uA at ff_hot, and both of its sides conduct, 9.25 uA (n) and 4.83 uA (p) at ss_cold, 28.78 and 13.19 uA at ff_hot, so vcm sinks as well as sources (note on the bias of the midrail follower). vcm sits within 0.1 mV of the bench's mid-rail at both corners.
