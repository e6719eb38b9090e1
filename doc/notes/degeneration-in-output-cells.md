# Degeneration applied to the output cells

Source degeneration of the bias mirrors was first applied by a text substitution over the whole current_amp file. It also caught the mirror devices xpb and xnb of ca_out_ninv, which carry signal, and put a 100 kOhm resistor in their sources, so the non-inverting outputs no longer copied their input current.

Degeneration is now written device by device inside the current_amp subcircuit only. The output cells carry none.
