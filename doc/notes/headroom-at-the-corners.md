# Devices in the linear region at the headroom corners

The headroom bench (`signoff sim signoff/cadbiquad.toml headroom --corner ss_cold`, and the same at ff_hot) shows three groups of devices whose drain voltage is below the kit's Vdsat. doc/headroom.rst gives the table.

The replica sink xn5 of every CA was 34 mV short at ss_cold. Its source degeneration takes about 0.15 V, and the replica diode leaves only vcm less one pfet_01v8_lvt Vsg for the drain. X then sat 23 mV above vcm, and about 1 uA of DC flowed into each input through the source resistor. The replica sink is now four times wider and keeps 24 mV at ss_cold, and X still sits 18 to 20 mV above vcm there and 10 to 11 mV below it at ff_hot.

The gp line load xpl was 0.28 V short at ff_hot. There the X-stage pfet needs only 0.34 V of Vgs, so gp sits close to vdd, and the 0.2 V of degeneration left the load no room. With the wider bias mirrors, which drop about 0.15 V on their resistors, it is 11 to 19 mV short (doc/headroom.rst).

In midrail_ref the amplifier tail and the level-shift source ran in the linear region at both corners, because the follower's gate must sit a full nfet Vgs above vcm plus the drop of the output filter. The tail is mended and keeps 78 mV at ss_cold and 48 mV at ff_hot. The level-shift source xps is still 0.072 V short at ss_cold and 0.144 V at ff_hot, with the follower four times wider. The loop holds vcm within 1.4 mV of the bench's mid-rail.

The gp line load, xps and the offset of X are not fixed yet. Every row still passes at those corners except the ones listed in signoff/pending, and the fixes (less degeneration on these devices only, or a wider replica at the same density as the common-gate input) move the noise and the input impedance, so they wait for the next change to the CA.

## Level-shift source of midrail_ref

The replica sink and the amplifier tail were mended with the reworked CA (doc/headroom.rst). The level-shift source xps is still short: its drain na sits one follower Vgs above vcm, and its source one resistor drop (about 0.2 V at 2 uA) below vdd. From `signoff sim -j 1 signoff/cadbiquad.toml headroom --corner ss_cold,ff_hot --samples 0` on commit dce9716, xps carries 0.88 uA of its 2 uA at ss_cold with a margin of -0.117 V, and -0.207 V at ff_hot.

A follower four times wider (24 fingers of xno instead of 6) lowers its Vgs by 48 mV at ss_cold and 65 mV at ff_hot. The same bench then gives xps -0.072 V at ss_cold (1.10 uA) and -0.144 V at ff_hot. The stability bench breaks the loop of midrail_ref at the gate of xa2 and prints midrail_pm_deg: 76.6 and 75.3 degrees at ss_cold and ff_hot before the change, 75.8 and 75.3 degrees after it (`signoff sim -j 1 signoff/cadbiquad.toml stability --corner ss_cold`, and the same at ff_hot, in a clone of the project). The wider follower is kept. It does not close the margin. A degeneration of xps alone that is smaller than that of its diode xpb would change the mirror ratio, so the remaining fix is a level shifter whose drain is not tied to the follower's gate, which is not built.
