# Translinear stack headroom at ss_cold

The class-AB control takes its gate voltages from two diode stacks (xd1 and xd2, xdn1 and xdn2) biased at 2 uA. With narrower devices the stacks needed more Vgs than 1.7 V leaves at -40 C beside the bias devices that feed them.

The stacks were widened (xd1 and xd2 to 4.8 um, xdn1 and xdn2 to 2 um) and the control pair with them (xcp 9.6 um, xcn 4 um), so that they run in weak inversion with lower Vgs. doc/headroom.rst lists their margins at ss_cold and ff_hot.
