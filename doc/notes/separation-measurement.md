# Separation measurement

## Failure

The separation rows read 40.84 dB at tt and 35.34 dB at ss_cold in the sign-off run of commit 371b513, and were called met, while the image_rejection row of the same run read 32.78 and 29.71 dB. The two rows count the same image, so the transient could not be 8 dB better than the AC response.

## Cause

The bench fed the tone and the image at once, 2 uA each, with the image 60 degrees after the tone, and the measurement divided the +3 MHz part of out_i + j out_q by its -3 MHz part. The I/Q imbalance of the filter turns part of the image into +3 MHz, where it landed on the tone and was counted as tone. The tone's own mirror at -3 MHz was counted as image. The two added with the phase between tone and image, which is arbitrary: started 240 degrees after the tone, the same deck gave 38.71 dB at tt and 39.33 dB at ss_cold. At 2 uA the bench also ran above the 1% THD input of every corner (0.57 to 1.39 uA in the linearity row).

## Fix

The bench runs the tone and the image in transients of their own, 0.25 uA each, after the trim search. measure.separation fits an offset, a linear drift and the 3 MHz line to each output over 30 periods after 6 us, and divides the tone's line by the image's line on each output. The worse of out_i and out_q is the figure, as image_rejection counts it. Its tests hold an image that partly turns into +3 MHz, which lowers the figure by the known amount, an image started at four phases, which must give the same figure, and an ngspice network whose two nodes couple through unequal transconductances, against the figure worked out from its phasors.

Runs, `signoff sim -j 1 signoff/cadbiquad.toml separation --corner C --samples 0` with integrator_core extracted, on the cells of commit 371b513:

| corner | separation | image_rejection (AC, same cells) |
|---|---|---|
| tt | 32.76 dB | 32.78 dB |
| ss_cold | 29.77 dB | 29.71 dB |
| ss_hot | 31.08 dB | 31.11 dB |
| ff_hot | 33.49 dB | 33.50 dB |
| ff_cold | 35.03 dB | 35.07 dB |

At ss_cold and ss_hot the same decks run to 30 us and read over the last 10 us give 29.80 and 31.07 dB, so 6 us of settling is enough at 0.25 uA. The separation rows now stand in signoff/pending with the image_rejection row, whose cause they share. The planted fault on ca2_q's coupling sign was caught by separation_typical, which now fails without it. No row that holds without the fault catches it. In the response bench with the cells of commit 371b513 it takes attenuation_5mhz to 4.8 to 7.6 dB at tt, ff_hot, ss_hot and ff_cold, but at ss_cold the response of code 0 has no lower band edge above 1 MHz, the trim search stops, and the sign-off counts a bench that gives no value as not run. In the sign-off run of commit f759023, with R 0.5% lower, the same happens at ff_cold, with 5.5 to 7.7 dB at the other corners. The rows that run at tt alone pass with it (power 0.639 mW) or give no value (model_agreement). The fault is aimed at attenuation_5mhz and listed in signoff/pending.
