Design review
=============

The plan was reviewed before design by working concrete cases through it, and the design was reviewed again as it was built. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures come from ``signoff run signoff/cadbiquad.toml`` as ``.ci/run`` ran it on a clean clone of commit 128de7e, on the schematic, unless the row names another run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Every X follows vcm while the capacitors go to vss, so signal current through vcm enters all four nodes alike and converts the image into the passband (22 to 24 dB IRR at 500 Ohm).
     - blocks IRR and separation
     - Every bench returns its source and load to its own mid-rail source. The pin table states that no signal current may return through vcm.
     - every response and separation run. IRR 43.2 dB at tt, separation 37.4 dB at worst (ss_cold).
   * - 2
     - A class-AB input with a mirror diode in the follower's drain does not fit in 1.7 V at -40 C.
     - blocks every row at ss_cold
     - Common-gate pfet_01v8_lvt input folded against a bias source, lvt class-AB control, no diode in a follower's drain.
     - doc/headroom.rst (headroom bench). Every CA signal branch keeps at least 0.17 V of margin at ss_cold. The replica sink keeps 24 mV at ss_cold, and the gp line load is 11 to 19 mV short at ff_hot, which is listed there.
   * - 3
     - CA lag times the cross-coupling gain of 6 is a negative damping that narrows the band and raises the swing.
     - blocks linearity and the shape of the response
     - Constant-gm bias from the same poly as R, so the CA bandwidth tracks 1/(R C). The lead resistor in series with each C is not built: the damping that the CAs leave is short of nominal but within the budget of 0.15 a node, and a trial of 195 Ohm (res_high_po 10 um wide and 6 um long) in a working copy of the cells, through the response bench at tt, widened the band from 0.84 to 0.90 MHz but cost 1.8 dB of IRR and 2.3 dB of attenuation at +5 MHz.
     - response prints bandwidth_mhz and gain_db: 0.86 MHz and +1.9 dB at tt. Linearity stays open.
   * - 4
     - Branch output conductance against 1/R costs gain and attenuation at +5 MHz.
     - degrades attenuation_5mhz
     - Counted with finding 3.
     - attenuation at +5 MHz is 23.4 dB at worst (ff_hot).
   * - 5
     - Gate-line speed, matching and power do not close together.
     - blocks power or IRR with mismatch
     - Short devices on every branch, compensation of the gate lines of the input CAs.
     - power 0.709 mW at tt. IRR with mismatch is open at 19.0 dB (see the findings on the design).
   * - 6
     - The +6 and -6 cross-couplings differ by one mirror stage.
     - blocks IRR
     - The mirrors of the non-inverting outputs use L = 0.75 um for less lag, and the non-inverting +6 copies are 6% narrow to offset the gain error of their mirror. The budget of 0.5 degree is not met, which stands in signoff/pending.
     - stability prints lag_diff_deg: -1.19 degrees at tt, -1.01 to -1.31 over the corners. IRR is 36.1 dB at worst (ff_hot, Q output).
   * - 7
     - The input CAs see the source's 1 pF at X and keep only 11 degrees of margin.
     - blocks phase margin and separation
     - The input CAs use one common-gate unit and 0.29 pF MIM caps on both gate lines.
     - phase margin 75.8 degrees for in_i and in_q at tt, 68.4 degrees at worst over all CAs (in_i at ff_cold).
   * - 8
     - The plan's noise budget missed the kit's MOS noise and the bench's load.
     - blocks noise
     - Input gain of 4 with R = 24 kOhm. The noise bench makes its source and load noiseless and prints the figure with them as irn_with_bench_na.
     - noise 5.35 nA at tt (6.06 with the bench), 7.41 nA at ff_hot, open.
   * - 9
     - The trim bank did not cover the RC spread, and no corner reached the slow end.
     - blocks the trim range and centre frequency
     - res_high_po 2.85 um wide, trim unit 1.07 pF, R trimmed to centre the span, corners ss_hot and ff_cold.
     - trim cover 0.23% at worst (ss_hot), largest step 11.69% (ss_hot), centre 2.927 to 3.069 MHz.
   * - 10
     - With a maximally flat response the peak is poorly defined. Two humps 0.25 dB above mid-band let the search put the upper hump at 3 MHz with the band centred near 2.8 MHz.
     - passes an off-centre filter
     - The centre frequency is the midpoint of the outer -3 dB frequencies in the trim search of every bench, in measure.response and in the stability bench. The locked row's description still speaks of the peak, which is listed in signoff/pending.
     - tests/test_response.py, test_double_hump_uses_outer_half_power_points. The response at tt has two humps near 2.7 and 3.1 MHz (datasheet, section Curves).
   * - 11
     - With resistors and capacitors high between corners, the code leaves the centre half a step high, and +0.15 of damping on both nodes takes attenuation at +5 MHz to 19.5 dB.
     - misses attenuation_5mhz where no corner looks
     - The damping error on each node is to stay between -0.15 and +0.05. A corner with res and cap high at 35 C, where the chosen code leaves the centre highest (3.144 MHz), is a row of the project's own configuration.
     - ``signoff run signoff/cadbiquad_cases.toml``: attenuation at +5 MHz 25.2 dB, met. The damping of this design is below nominal, not above.

Findings on the design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - A diamond follower alone puts vcm off the divider by Vsg_p less Vgs_n, 50 to 170 mV over the corners. The input pins then carry several uA of DC.
     - shifts every operating point
     - The follower is closed in a slow loop with an error amplifier, and a 4 kOhm, 40 pF filter inside the loop keeps the follower's noise out of the band.
     - benches/headroom.sp prints vcm_offset_mv: -0.4 mV at ss_cold, +1.1 mV at ff_hot.
   * - 13
     - The beta multiplier can rest at zero current. With a stack of two standard-threshold start-up diodes it stayed there at every corner, and with one it stayed there at ss_cold.
     - blocks start-up
     - One nfet_01v8_lvt diode from the pmos gate line to the nmos gate line.
     - startup: 1.39 uA at ss_cold, 2.81 uA at ff_hot.
   * - 14
     - Output copies in weak inversion with minimum-area devices spread by 15 to 30% each. The damping copies (+1 on N2, -0.414 on N1) then move the damping by up to its whole value.
     - blocks IRR with mismatch
     - None yet. Matching needs more area or overdrive on the damping and cross-coupling copies, which costs gate-line speed and swing.
     - IRR with mismatch 19.0 dB in the worst of 40 samples, 23 below 30 dB. In the run before the mirror change the bandwidth spread from 0.14 to 1.08 MHz over the samples.
   * - 15
     - The +-6 outputs swing several times their quiescent current, and the copy ratios move with drain voltage, so the gain compresses from 0.5 uA peak.
     - blocks linearity
     - None yet.
     - linearity: 1% THD at 0.60 uA peak at tt and 1.7 V, 2.7% at 5 uA. At ss_cold THD is 2.8% already at 0.5 uA.

Findings on the first cut
-------------------------

The first transistor version was reviewed again by working its netlist, its clean-clone run and a probe of one CA alone (24 kOhm into X, the copies into fixed drains, one 2 uA sink) with 20 mismatch samples. The rows below give each finding and what this design does about it. Unless a row names another run, figures come from ``signoff run signoff/cadbiquad.toml`` as ``.ci/run`` ran it on a clean clone of commit a915fb6, with integrator_core extracted from its drawn layout and every other block on the schematic, and from ``signoff sim signoff/cadbiquad.toml ca --corner tt`` for the CA bench.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - The CA's local loop has a gain of only about 10 to 20, so Z_x is 1.2 kOhm and varies with the signal, and every copy carries 0.7% HD2 at u = 2 uA.
     - blocks linearity
     - A folded cascode after the common-gate input raised the loop gain at 3 MHz from 9.6 to 14.6 and took Z_x to 0.59 kOhm, but the filter's THD rose, and it is not kept. The copies' lag falls as the class-AB gm grows with the signal, so the damping of each node rises with the signal and the response compresses. A crossing set by a class-A stage and a MIM capacitor is the fix named, not built.
     - the ca bench (zx_ohm, loop_gain, hd2_pct and hd3_pct of every copy) and the linearity row, open: THD 1.32% at 0.5 uA at tt. doc/notes/current-amplifier-loop.md.
   * - 17
     - Copies of under 1 um2 in weak inversion spread by 4 to 12% each, and the IRR of 40 mismatch samples falls to 19 dB.
     - blocks IRR with mismatch
     - Twice the area on the input gain or on ca1 moved the distribution by about 1 dB. The area that the plan's targets need is about forty times today's on the matched lines, which their loops cannot drive within the power limit.
     - the ca bench with ``--samples 20`` and ``benches/ca_sigma.py``, and image_rejection_mismatch, open: 20.10 dB in the worst of 40 samples, 25 below 30.
   * - 18
     - The noise follows the constant-gm current and every bias source that feeds X or the gate lines.
     - blocks noise
     - Every bias mirror unit is four times wider, and the pfet mirrors drop 0.14 V on their resistors instead of 0.2 V. Holding the X-stage current over the corners is not built.
     - the ca bench (x_noise_pa) and the noise row, open: 5.61 nA at tt, 6.53 nA at ff_hot. doc/notes/bias-mirror-noise.md.
   * - 19
     - The non-inverting +6 copy compresses where the -6 does not (5.54 against 5.94 at u = 20 uA).
     - degrades separation at large signals
     - None yet. The mirror of the non-inverting cell is the cause, since cascoding the copies left the corner spread of the +6 against the -6 at 3.3%.
     - the ca bench: the +6 copy gives 92.2% of the -6 at u = 20 uA at tt, for ca1 and ca2 alike. doc/notes/output-mirror-length.md.
   * - 20
     - The damping is short of nominal at every corner, so the band is 0.80 to 0.89 MHz with up to +3.5 dB at 3 MHz.
     - degrades linearity and the shape of the response
     - A lead resistor of 177 Ohm gave 0.88 to 0.99 MHz on the schematic and is not drawn. With the core extracted, the wiring of its gate lines removes most of the damping at the slow corners, and a wider damping copy did not restore it.
     - response (bandwidth_mhz, gain_db): 0.16 to 0.85 MHz and up to +8.3 dB, open as damping in signoff/pending. doc/notes/lead-resistor.md.
   * - 21
     - X sits 23 mV above vcm at ss_cold, which drives DC through every source resistor and the +-6 copies.
     - uses headroom at ss_cold
     - The replica sink is four times wider and saturated at ss_cold. X still sits 20.5 mV high, from the drain-voltage difference between the replica diode and the common-gate device on 0.5 um channels.
     - the headroom bench (x2i_offset_mv, xin_offset_mv) at ss_cold and ff_hot, listed as headroom in signoff/pending.
   * - 22
     - The input CAs' X pole with the source's 1 pF cannot carry a loop gain of 40 at 3 MHz.
     - blocks phase margin, or power and noise
     - The input CAs keep their gate-line compensation and a loop gain of about 3 at 3 MHz. The 10 kOhm input resistor is not built.
     - phase_margin: 74.2 degrees for in_i and in_q at tt, 67.7 degrees at worst (ff_cold).
   * - 23
     - Matched gate lines cannot be driven at the loop's bandwidth within 0.8 mW.
     - blocks power or phase margin
     - No line carries matched devices yet, so the power stays at 0.716 mW, and the matching targets stay open with row 17.
     - power 0.716 mW at tt; image_rejection_mismatch.
   * - 24
     - An X node that is only the drains of the class-AB stage has its pole near 100 MHz.
     - blocks phase margin
     - The common-gate input sits at X and adds its gm there, so X is not only drains.
     - phase_margin of every CA: 67.7 degrees at worst; core_phase_margin on the drawn core, 80 degrees at worst (``signoff run signoff/integrator_core.toml``).
   * - 25
     - A floating class-AB control between slow matched lines runs out of voltage at ss_cold.
     - blocks every row at ss_cold
     - The lines carry unmatched devices of low Vgs, which leave the control pair its margin.
     - the headroom bench at ss_cold (xcp and xcn margins) and startup at ss_cold, 1.35 uA.
   * - 26
     - The schematics wrote multi-finger devices with nf, which the kit's models shift at the slow corner unlike the separate fingers that Magic extracts. The narrowing of the +-6 copies and the trim range had been tuned on the nf description.
     - passes a design that its layout would miss
     - Every transistor is written one line a finger, and the output copies by cells/output_copies.py. The trim range is not yet re-centred.
     - trim_cover -6.18% at ff_cold and image_rejection 33.34 dB at ss_cold, open. doc/notes/finger-models.md.

Findings on the finished first design
-------------------------------------

The finished first design was reviewed again from its clean-clone run, with IRR and the band recomputed from the raw AC vectors, the linearity bench rerun with a tighter tolerance, the CA bench at three corners, and the kit's devices characterised alone. The rows below give what the benches and records do about each finding. The circuit fixes belong to the second design of the CA, which is not built yet. Unless a row names another run, figures come from ``signoff run signoff/cadbiquad.toml`` as ``.ci/run`` ran it on a clean clone of commit 0d07f1e, with integrator_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - The band is half of H(s)'s at tt and a fifth of it at the slow corners, with +5.5 to +9.0 dB at 3 MHz, and no table showed it.
     - the filter is not the specified filter; sets IRR at ss_cold, separation and linearity
     - The response's band and gain at 3 MHz are rows of the project's configuration (0.9 to 1.1 MHz, -1 to +1 dB at every corner) and stand in the README's results table. The circuit fix is the second design of the CA.
     - bandwidth 0.468 MHz at tt, 0.206 MHz at ss_hot; gain +5.45 dB at tt, +9.04 dB at ss_hot. Both open in signoff/pending.
   * - 28
     - The separation bench's image sources had no DC value, so their values at t = 0 entered the operating point of its trim search, which chose code 0 at ss_cold where the response bench chose 1.
     - a figure better than the circuit
     - Source, loads, mid-rail and trim pins of every bench come from one fixture (benches/fixture.sp) with an explicit DC value on every source, the Python benches include it too, and every bench prints the code that it applied. ``make test`` prints the table of codes and fails when a bench's code differs from the response bench's.
     - separation 33.09 dB at ss_cold with code 1 (36.31 dB with code 0 before), open. The codes of all benches agree at every corner.
   * - 29
     - A DC input current detunes the filter.
     - a mixer's DC offset moves the channel
     - The datasheet states the shift. Holding X at ref with no offset current is part of the second design.
     - ``signoff sim signoff/cadbiquad.toml dc_input --corner tt``: the centre moves by -0.83% with +2 uA and by -2.31% with -2 uA on both inputs.
   * - 30
     - The +6 and -6 agree only at tt, where the non-inverting copy is narrowed by 6%, and IRR splits between the I and Q outputs at ss_cold.
     - blocks IRR at ss_cold
     - None in this design. The second design compensates the non-inverting mirror alike on I and Q, with no width set at one corner.
     - ``signoff sim signoff/cadbiquad.toml ca --corner tt``: ca1_p6_m6_pct and ca2_p6_m6_pct, the +6 at 92.2% of the -6 at u = 20 uA; image_rejection 32.84 dB at ss_cold, open.
   * - 31
     - The output compresses from the smallest input, so the small-signal rows describe another filter, and the linearity bench printed no figure where THD was over 1% at 0.5 uA.
     - blocks linearity; every AC row is taken where no signal lives
     - The linearity sweep starts at 0.05 uA, so the 1% point is found at every corner, and the bench prints the change of the output per uA from 0.5 to 5 uA. The THD at 0.05 uA does not move with reltol at 1e-5 (note on the linearity sweep). The circuit fix is the second design.
     - linearity 0.349 uA at tt and 0.079 uA at ss_cold, open; gain_change_db_5ua -6.55 dB at tt, -8.71 dB at ss_hot.
   * - 32
     - The input CAs barely hold X against the source.
     - linearity, noise
     - None in this design.
     - ``signoff sim signoff/cadbiquad.toml ca --corner tt``: in_i loop gain 2.95 at 3 MHz, Z_x 2.48 kOhm, -11.9 degrees on the gain of 4, u HD2 2.30% at 5 uA.
   * - 33
     - The bias and the mid-rail do not track or sink, and the headroom document came from older cells.
     - noise follows the bias; vcm under a sinking load
     - doc/headroom.rst and its table are regenerated from today's cells. The bench also prints X of every CA against vcm, both sides of midrail_ref's follower and the start-up diode of bias_gen.
     - the headroom bench at ss_cold and ff_hot: the follower's p side carries 0.06 uA at ss_cold, xps is 0.072 and 0.144 V short, X sits +18 to +20 mV and -10 to -11 mV from vcm; startup 1.35 to 2.86 uA. Listed as headroom in signoff/pending.
   * - 34
     - The start-up bench saved only the bias current, so a latched class-AB loop or mid-rail would pass.
     - a start-up fault could pass
     - The bench compares vcm, every X node, the four integrator nodes and both outputs 20 us after the ramp with the operating point at the same code, and prints the largest departure.
     - startup_offset_mv 0.0084 mV at tt and 48.4 mV at ss_cold, where the bias starts 12 us after the ramp (note on settling after the supply ramp), listed as startup_settling.
   * - 35
     - Some pending rows and comments were not true: the separation row named ss_hot, the damping row blamed the slow corners only, the cross-coupling lag cited figures of another run, the headroom row older figures, and current_amp, bias_gen and one junction perimeter disagreed with the netlist.
     - the record misleads
     - Every row of signoff/pending gives figures of the run that it names. The comments on the replica, X-stage and translinear fingers, the copies of the bias diodes and the start-up diode are corrected, and the junction perimeters follow one rule (pd = 2 w + 0.58 um).
     - signoff/pending against values.csv of this run; response at tt unchanged by the junction values (code 3, 2.9794 MHz, 43.03 dB).

Findings on the second design
-----------------------------

The second design of the CA was reviewed before it was built, with a linear model of the gain table in sets of 40 and DC sweeps of matched units at the slow corner. Its five faults are folded into the second design, and the rows below give what the built circuit shows. The ``ca`` figures are from ``signoff sim -j 1 signoff/cadbiquad.toml ca --corner tt --samples 0``, with ca1 on the core's schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 36
     - The power estimate left out the drivers of matched lines and the mirror branches of every non-inverting copy; counted by branch the IP drew at least 0.86 mW.
     - blocks power
     - No line drivers: the common gate drives gn and gp is coupled to it. ca2 runs its X stage at about 3.5 uA, ca1 and the input CAs at 2 uA, and the input gain's mirrors are 1:2. The ``ca`` bench prints each CA's supply current.
     - power 0.781 mW at tt on the schematic (attempt 5 of the note on the second current amplifier); supply current at tt 50.5 uA (in_i), 89.5 and 44.8 uA (ca1_i, ca1_q), 125.4 and 65.4 uA (ca2_i, ca2_q).
   * - 37
     - A gate-sensing pair big enough for its noise puts its pole at X below the loop's crossing.
     - blocks linearity or noise
     - A pfet common gate at X, fed by a degenerated source and sunk on gn by a degenerated sink, so no net bias flows into X and its gm keeps the X pole high. The input CAs sit behind 4 kOhm from their pins, which keeps the source's 1 pF off X; they were first slowed by 1 pF on gn, whose 25 degrees of lag set most of the image under mismatch (note on image rejection under mismatch).
     - ``ca`` at the five corners on the cells of commit 6594b44: fx at least 10 times fu in every CA; phase margin of the input loops 60.9 degrees at ff_hot and of every loop at least that (stability bench, sign-off run of 371b513). The loop gain of ca1 and ca2 at 3 MHz is 6 to 10, not the 36 to 44 of the target, so the lag stays large.
   * - 38
     - The lead cancels the lag at one temperature only if Iq is held.
     - blocks the band at the slow corners and image rejection
     - X stage and common gate on the constant-gm bias through replicas; a res_high_po lead in series with each integrating capacitor.
     - ``ca`` at tt: lead 9.1 degrees on N1 and 5.5 on N2, lag of the copies 6.8 to 8.3 degrees, -2.3 to +2.8 degrees after the lead, against +-0.5. The band and gain rows with the core extracted stand open in signoff/pending.
   * - 39
     - Copies run out of headroom on swinging nodes, and the gate lines cross at the cold corner.
     - blocks linearity and every row at ss_cold
     - gp and gn are driven separately (gp coupled to gn, its DC from a replica), so no floating control needs the voltage between the lines; X stage and copies of 1 um.
     - headroom bench at ss_cold and ff_hot: every signal branch keeps a positive margin (doc/headroom.rst). ``ca`` at tt: HD2 of ca2's copies 1.8 to 5.9% at 20 uA with the drains swinging, against 0.3%, so linearity stays open.
   * - 40
     - The matching target contradicted the balance rule and let too many sets of 40 fail.
     - blocks image_rejection_mismatch
     - Targets of 0.85% on the input gain, 0.75% on ca1's common gain and 0.35% on the +-6's own copy; the gate-line fingers of ca1_i and ca1_q are drawn in common centroid. The X stages and copies are not yet sized for those targets.
     - The 20-sample ``ca`` run on the cells of 71869cc gives copy sigmas of 2 to 8% (4.3% on the input gain); the linear image model (model/image.py) put 88% of the image power in the input CAs, and three attempts followed (note on image rejection under mismatch). image_rejection_mismatch in the sign-off run of 371b513: 22.76 dB in the worst of 40 samples, median 31.20 dB, 12 below 30 dB; open.

Findings on the finished second design
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 28 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 41
     - Tone and image ran together, so image turned into +3 MHz counted as tone: 40.84 dB at tt against 32.78 dB of image rejection.
     - false pass
     - Tone and image in separate runs, each output compared.
     - separation rows, open; note on the separation measurement.
   * - 42
     - Schematic rows were judged only extracted: on the schematic code 0 centred at 2.7875 MHz (ss_hot), and ff_cold gave 19.76 dB at +5 MHz.
     - binding rows missed
     - R 0.5% lower.
     - cadbiquad_schematic; attenuation open after five attempts.
