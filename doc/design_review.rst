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
     - doc/headroom.rst (headroom bench). Every CA signal branch keeps at least 0.17 V of margin at ss_cold. The replica sink is 34 mV short at ss_cold and the gp line load 0.28 V short at ff_hot, which are listed there.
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
     - tests/test_response.py, test_double_hump_uses_outer_half_power_points. The response at tt has two humps near 2.7 and 3.1 MHz (doc/response_tt.png).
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
