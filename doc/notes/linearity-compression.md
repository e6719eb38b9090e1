# Compression at small signals

With its amplitudes starting at 2 uA the linearity bench found 2.0% THD at the first step at tt and 1.7 V, and no 1% crossing. It now starts at 0.5 uA. `.ci/run` on a clean clone of commit 128de7e gives 1% THD at 0.60 uA peak at tt and 2.7% at 5 uA, and at ss_cold 2.8% already at 0.5 uA. Before the change of the output mirrors, a check of the output amplitude at 0.1, 0.5 and 2 uA peak at tt, 1.7 V and code 3 against the AC gain gave 0.2, 4 and 23% of compression. N1 reached only 46% of its small-signal swing at 2 uA and N2 81%. That check used a copy of the bench's netlist and was not kept.

At 2 uA peak in, N2 swings 0.2 V peak, so the +-6 outputs of ca2 carry about 49 uA peak against a quiescent current near 15 uA. The copy ratio of these short devices moves with their drain voltage and with the share of the class-AB current that each half carries. N1 is the small difference of the input's +4, the -1 of ca2 and the -6 of ca1_q, so a few percent of error in those currents is a large error at N1.

The row stays open. The damping is also below nominal (+2.3 dB of gain at 3 MHz), which raises the swing at N2 by the same amount.
