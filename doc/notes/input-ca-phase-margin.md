# Phase margin of the input current amplifiers

The input CAs see the source's 1 pF at X. With three common-gate units and no compensation, their loops kept 11 to 29 degrees of phase margin, and at ff_cold the margin was negative. These figures come from the stability bench on a working netlist with ideal bias and vcm.

The input CAs now use one common-gate unit (cg=1) and a 12 um by 12 um MIM capacitor from each gate line to its rail. In the same working netlist the margin was 66 to 77 degrees over the corners. With bias_gen and midrail_ref in place, `.ci/run` on a clean clone of commit 128de7e gives 75.8 degrees for in_i and in_q at tt and 68.4 degrees for in_i at ff_cold, the worst of all CAs.

The second design first slowed each input loop with 1 pF on gn in the same way. Its copies then lagged 25 degrees at 3 MHz, and the spread of that lag between in_i and in_q set most of the image of the mismatch samples (note on image rejection under mismatch). The input amplifiers now sit behind 4 kOhm of res_high_po from their pins and carry no capacitor on gn. The stability bench (`signoff sim -j 1 signoff/cadbiquad.toml stability --corner C --samples 0`, integrator_core extracted) gives in_i and in_q 60.9 degrees at ff_hot, 62.2 at ff_cold and 67.5 at ss_cold.
