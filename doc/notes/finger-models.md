# Multi-finger devices in the schematics

The schematics wrote every multi-finger device as one instance with nf, for example the +6 copy's pfet as w=13.536 l=0.5 nf=12. Magic extracts each drawn finger as a device of its own, and the kit's models move a device at the process corners by its whole width. At tt the two descriptions agree, but at the slow corner they do not. In a one-device deck (pfet_01v8_lvt at 1.7 V and -40 C, ss), one 13.536 um device with nf=12 carries 14 to 26% more current than twelve devices of 1.128 um at the same gate voltage, and one 13.536 um finger carries less than half as much.

The ratios of the current amplifier are ratios of finger counts, and the layout draws every finger at the same width, so only the finger-by-finger description gives the ratios that the silicon has. Written that way, the first cut no longer meets its rows on the schematic alone. `signoff sim` of the response bench at the five corners, in a working copy with the first-cut amplifier written finger by finger, gives 34.6 dB of image rejection at ss_cold and trim cover of -2.9% at ss_hot and -3.4% at ff_cold. With nf the same circuit gave 36.1 dB at worst and covered 3 MHz at every corner. The 6% narrowing of the non-inverting +-6 copies had been tuned against the nf description.

Every kit transistor in cells/ is now one line a finger, and the output copies are one cell a unit count (ca_out_inv1, ca_out_ninv12 and so on), written by cells/output_copies.py so that their fingers share the mirror nodes as drawn. The narrowing and the trim range are not yet tuned again on this description, which is why trim cover and image rejection stand in signoff/pending.
