Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan (rows R), and again later from a reading of the plan alone (rows S). The first cut
was then read as a whole, netlists, benches, controller and sign-off run (rows D), and the
changed calibration sequence that answers D1 and D2 got one fresh reading of its own (rows
E). The whole circuit as built, with every row of the specification met, was read once more
and cross-checked against runs (rows F). The plan's HFCS output stage was reviewed once
before design (rows G), and again once its first build had been read (rows H). Row H4, on the
time of CI, is answered by the sink as it now stands, and the other H rows belong to the
stage's own macro. Each finding below is a failing case worked by hand, with no simulation. The fix is in
the plan or the circuit, and the last column names the run that covers it, or says plainly
that it is not built yet. Figures come from simulations with the unit array drawn and
extracted and the other blocks as schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - run that covers it
   * - R1
     - critical
     - Inverting code drivers turn every unit off at code 63, so the SAR ends at trim 63 and
       code 0 sinks the most. An end-point linearity figure hides it, because the LSB just
       comes out negative.
     - ``code_driver`` is two inverters a bit, non-inverting, and its high level is vdd.
     - The sink bench (``phase_error_pct``) at every corner. The linearity measurement
       refuses a transfer with I(63) not above I(0), and ``tests/test_measure.py`` tests
       that refusal.
   * - R2
     - critical
     - With out open at code 1 the amplifier drives the cascode gate towards vddh. On
       reconnection X follows to about 2 V for 0.45 us at ff_hot, twice the lv rating.
     - The plan's fixed gate clamp near 1.8 V was tried and failed (X reached 2.68 V at
       ff_hot, see the design notes). The gate is now limited relative to X by a small
       replica of the cascode (about 1/8000) that turns on a pMOS pull-down once the
       cascode's Vgs would carry a few mA. An hv nMOS also holds X low unless ``run``. The gate is also pulled down unless ``run`` is high, and
       ``level_up`` holds ``run`` low while vdd is absent.
     - Rows ``out_open`` (stress bench: out open 2 us at codes 1, 4 and 63 at ss_cold and
       ff_hot, highest V(X) at most 1.32 V) and ``vdd_absent`` (absent bench: vddh ramped
       with vdd at 0 V, highest of X, T and Vref at most 1.32 V, every corner) and
       ``x_rating`` (highest V(X) over the whole sink bench, every corner).
   * - R3
     - critical
     - When the matrix reverses a charged electrode, out starts at vddh + 1.0 V with the
       sink at code 0, and a lone cascode would see 4.35 V.
     - An hv guard device with its gate on vddh sits above the cascode.
     - The sink bench runs both phases of the biphasic pulse at every corner. Row
       ``reversal`` (reversal bench at ff_hot: electrode precharged to 1.0 V and reversed
       onto out at code 0, then code 63) holds the guard's and cascode's drain-source and
       drain-gate voltages to 3.6 V. Drain-bulk junctions are not checked.
   * - R4
     - major
     - A Vref that scales as 1/(mu R) needs a 2.1 to 2.55:1 trim range across corners, more
       than the ladder's 2.33:1, so ss_cold parts would stick at trim 63.
     - I_0 from a Vgs/R reference feeds the ladder top in parallel with a replica unit, so
       Vref tracks the units and only I_0's spread and mismatch remain. An hv diode clamps
       node T below 1 V while the replica is off.
     - The coverage bench (row ``trim_coverage``: code 63 at every trim, at least 4 spare
       taps at the calibrated trim) at the three corners. The crossings and the 30-sample
       mismatch run of the reference path are not run yet and are listed.
   * - R5
     - major
     - A model that runs its own trim search lands on the neighbouring tap whenever the true
       current sits near a tap boundary, a 1% disagreement.
     - The model is evaluated at the trim the transistor calibration chose.
     - The model bench at every corner (row ``model_agreement``): 0.052% at tt, 0.062% at
       ss_cold and 0.060% at ff_hot, with the model's own trim equal to the transistors'
       at all three (``signoff sim`` of the model bench). ``tests/test_model.py`` puts the
       target between the model's current and a 0.2% higher stand-in's at a tap boundary:
       the two searches then pick neighbouring taps 0.98% apart, while the model at the
       stand-in's trim is 0.21% off, and a calref shift of +-4 mV moves that by at most
       0.2%. On transistors at tt, the trim search with calref 4 mV either side of
       nominal kept trim 33, so the agreement there stays 0.052% (one-off runs of the
       model bench's transistor deck, recorded here only).
   * - R6
     - major
     - With vdd up first and a slow vddh ramp, a released reset lets the SAR run before
       vddh is up, so cmp is constant and cal_done rises with a trim at an end.
     - The controller waits until ``bias_ok``, the calref headroom and vdd-good have held
       together for the settle count (40 cycles at first, 8 since F7), and a range check
       then comes ahead of the search (see E4).
     - The controller testbench (stuck comparators give ``cal_fail``, never cal_done). The
       sink variants with both rail orders and vddh ramps of 1 us and 1 ms are the
       ``make review-ramps`` target, with results recorded below.
   * - S1
     - major
     - With vdd up, reset released and vddh ramping over 1 ms, a bias_ok that needs only
       half the bias current rises near vddh = 1.5 V. The 2.00 kohm resistor cannot carry
       1 mA from there, every comparison says low, and the trim ends at 63, 44% high.
     - ``bias_gen`` flags calref above about 0.65 V, that is vddh above about 2.65 V, where
       the sink can carry 1 mA through the resistor, as ``head_ok``. The controller needs
       it to start and to continue a search.
     - The 1 ms vddh ramp variant of the sink bench (``make review-ramps``, power 1),
       recorded below: cal_done waits until vddh is up, and the trim and full-scale error
       equal those of the normal sequence.
   * - S2
     - major
     - The trim range is set by the passives-against-transistors crossings, which the three
       corners never run. Slow transistors with low R and fast ones with high R spread I_0
       about 1.65:1.
     - The bias core's nMOS now runs at 4 uA/um, just above its zero-temperature-coefficient
       point, so Vgs/R loses most of its temperature drift, and R1 sets the typical trim
       near mid-range. Before mismatch the calibrated trims span 11 to 52 over the corners
       and crossings, against 5 to 56 before. The replica's larger Vds still adds to the
       spread at ss with bcs passives, where V_T is highest against a low gate overdrive.
     - Row ``trim_coverage`` (the SAR's search on transistors, 30 mismatch samples at each
       corner, at least 4 spare taps) and ``make crossings`` (the same with 30 samples at
       each of the seven crossings), recorded below.
   * - D1
     - critical
     - Calibrated, then stimulating with the calibration resistor switched away: a vddh dip
       or a withdrawn calref drops bias_ok, and the controller searched again with code 63
       into the electrode, up to 1.9 mA, until rst_n.
     - The trim is held from success until the next rst_n. A later loss of ``bias_ok`` or
       ``vdd_ok`` only parks the sink (run low, code_dac 0), which resumes at the held trim.
       Only rst_n starts a new calibration.
     - Controller testbench case D1 (trim held, no clock at code 63 after cal_done). The dip
       bench at tt: vddh sags to 1.5 V for 5 us in phase 1 and calref is withdrawn for good
       (rows ``dip_trim``, ``dip_overcurrent``, ``dip_ready``, ``dip_phase2``).
   * - D2
     - major
     - A search that ended at trim 0 or 63 was discarded and repeated with no limit, code 63
       throughout, so an open calibration switch kept sinking up to 1.44 mA.
     - The range check of E4 makes every result from 0 to 62 genuine, the search runs at
       most twice, and a failure raises the new output ``cal_fail`` with the sink parked
       until rst_n.
     - Controller testbench cases D2, comparator stuck at 0 and at 1: cal_fail after 17 and
       19 clocks, with 2 and 4 clocks at code 63.
   * - D3
     - major
     - The start-up bench judged settling against its own last sample, so a core that never
       starts read 0 us and passed.
     - The bench refuses a run whose bias current, averaged over its last 5 us, lies outside
       16 to 34 uA (I_0 spans about 20 to 31 uA over the corners and crossings, a dead core
       carries nA) or whose bias_ok is low at the end, and measures settling against that
       mean.
     - The planted fault ``tests/faults/startup_gate.patch`` (the start-up device's gate on
       na) runs in every CI run. The bench refuses all six start-up runs (0 uA at five,
       114 uA at ff_hot with the 1 ms ramp), and since F6 the fault fails the row
       ``bias_point`` with those figures. ``tests/test_bias.py`` tests the refusal of a dead
       core and of a core at twice its current.
   * - E1
     - critical
     - vddh up, vdd ramped over 1 ms and rst_n released at vdd = 0.85 V: bias_ok reads high
       but level_up does not switch, so the first search sees no current and the second
       wakes half-way, holding a trim 42% high.
     - A vdd detector on vddh (``vdd_ok``, trips at 0.84 to 1.02 V over the corners and
       crossings) and the read-back of run through level_up and a level_down (``run_ok``)
       join the start conditions. run itself rises only once bias_ok and vdd_ok are seen,
       and the cascode gate is held low in the analog unless bias_gen's ok is high too.
       Because a calibration on a rising vdd holds a trim for the wrong gate drive, a vdd
       seen coming up after vddh (vdd_ok low with bias_ok high) gets 1024 clocks of vdd-good before the search
       (see the design notes).
     - Controller testbench cases E1. The sink with vddh up, vdd over 1 ms and rst_n
       released at 0.85 V (``make review-ramps``, power 4) at the three corners, recorded
       below.
   * - E2
     - major
     - A 5 us vddh sag to 1.5 V in phase 1 parked the sink, which resumed two clocks after
       bias_ok returned, while the bias could still be 50% low.
     - cal_done falls at a park and rises again only after bias_ok and vdd_ok have been
       high for 20 clocks and run_ok is back.
     - Controller testbench case E2. The dip bench (row ``dip_ready``: since F3 cal_done rises
       again only after phase 1, so the row holds the current in phase 2, after its first
       2 us, against its value before the sag).
   * - E3
     - critical
     - A 3 us headroom loss across the first decision at a low-trim corner kept the MSB and
       held trim 32, 21% high, because headroom gated only the start.
     - A loss of any start condition in the range check or the search aborts it (code_dac 0
       within three clocks) and counts against two attempts. A result is taken only after
       three more clocks in good condition, so a loss at the last decision is seen too.
     - Controller testbench cases E3 and a loss at the last decision.
   * - E4
     - major
     - A stray rst_n pulse during stimulation started a search at code 63 into the electrode,
       and with calref withdrawn the wait never ended.
     - The settle runs with code_dac 0, a range check (trim 63 must give cmp 1, trim 0 cmp
       0) comes first and raises cal_fail at once, and the wait for the start conditions
       times out into cal_fail, first after 4096 clocks and now after 8192, which leaves
       room for the 1024-clock wait of a late vdd.
     - Controller testbench cases E4: 2 clocks at code 63, then cal_fail; with head_ok low,
       cal_fail 8194 clocks after the pulse and no clock at code 63.
   * - E5
     - major
     - A repeated search restarted the settle and finished past 100 us, and the testbench
       counted from its own start.
     - No result is discarded with supplies in range, and calibration time is counted from
       the release of rst_n.
     - Controller testbench case E5 (46 clocks from the release for every target 0 to 62,
       82 before F7) and the sink's ``calibration_time`` row at every corner.
   * - F1
     - major
     - The loop bench kept the previous code's figure when a code's loop gain never crossed
       0 dB, so a code that had lost regulation was skipped, and a bench where every code
       failed would have printed 180 degrees.
     - Each code starts from 0 degrees. A code with under 40 dB of loop gain at 1 kHz or no
       0 dB crossing keeps 0 degrees, so it fails ``phase_margin`` with that figure, and the
       bench prints the code and the count of such codes (``unregulated_codes``).
     - Row ``phase_margin`` at every corner (67.8 degrees at worst, ff_hot, in the CI run of
       33d791b with all nine blocks extracted; no unregulated code). The
       planted fault ``tests/faults/limiter_bias_low.patch`` (the cascode gate limiter's
       bias ten times too weak) leaves codes 32 to 63 unregulated at tt and must fail
       ``spec:phase_margin``, in every CI run.
   * - F2
     - major
     - The step bench measured settling against its own last sample, and started from an
       operating point at code 0 rather than from the state a phase starts from.
     - The final value is the DC current at code 63 and the same trim with out held where
       the electrode left it at the end of the run, refused outside +-2.5% of 1.000 mA.
       Settling is to 1% of it, and a run still outside 1% in its last 2 us counts as not
       settled (its whole length is printed, a lower bound). The step starts 3 us after a
       63 to 0 step, with run dropped 2.5 us after that step, as the controller's idle park
       does (F4).
     - Row ``settling`` at every corner (0.48 to 0.58 us from the parked state in the CI run
       of b81db66, against 0.27 us from the old start). ``tests/test_measure.py`` tests the tail check (a 2%
       tail on 50 us is not settled) and the final-value window, and the new row ``step_final`` holds the final value
       itself, so a step to a wrong current fails with a figure. The planted fault
       ``tests/faults/cascode_gate_load.patch`` (the cascode gate's wire load entered as
       100 pF) leaves the current 2% short 9.9 us after the step at tt, which the bench
       reports as not settled (10 us, a lower bound), in every CI run. Single slips tried
       first left the step within 2 us: a ten times weaker amplifier bias (1.43 us at
       ss_cold), switch-tree devices ten times longer (0.90 us at tt), and a weak level
       shifter output (0.61 us at tt); the settling is dominated by Vref's recovery from the
       kick that the amplifier's input pair gives it when X moves at the park and the step
       (Vref 14% low 0.1 us after the park and 7.5% high 0.2 us after the step at tt).
   * - F3
     - major, safety
     - After a park in the middle of a phase the controller rejoined the running phase with
       cal_done high, so one supply event left about 28 nC of net charge on the electrode.
     - A park cuts the phase. The sink stays off and cal_done low until code has been seen
       at 0, and only then resumes at the held trim. The datasheet says that a phase during
       which cal_done falls is cut at that moment.
     - Controller testbench case F3 (5-clock bias loss with code held at 63: no clock at a
       nonzero code_dac and none with cal_done high in the 100 clocks after the bias
       returns, then cal_done 3 clocks after code 0), and cases D1 and E2 with the code
       held. The dip bench at tt (row ``dip_cut``: the current from a clock after cal_done
       falls to the end of phase 1, at most 1% of full scale): 0.44% (4.4 uA), with cal_done back 62.5 us after the sag, after phase 1 has ended, and phase 2 within -1.00%.
   * - F4
     - minor
     - Idle current at code 0 with run high was in no row. Once X has leaked back to Vref
       the loop feeds the off units' leakage through the cascode, up to about 0.2 uA at
       ff_hot.
     - Between phases the controller drops run two to three clocks after code reaches 0,
       which pulls the cascode gate and X low, and any nonzero code raises run in the same
       instant as it reaches the DAC (a combinational path from code to run).
     - Row ``idle_current`` (idle bench: out at 2.0 V, mean of 20 to 40 us after a
       full-scale phase, at most 25 nA) at every corner: 3.19 nA at worst (ff_hot) in the CI
       run of b81db66. Controller testbench case F4. The step of F2 and both
       phases of the sink bench start from this parked state.
   * - F5
     - minor
     - At the start of phase 2 out is at vddh + 1.0 V, 4.6 V at vddh 3.6 V, across the
       guard's drain-to-bulk junction, which no row checked.
     - The datasheet's absolute maximum ratings give that junction 12 V, the hv nMOS
       junction breakdown BVNPWhv of the SG13G2 Process Specification (section HV-NMOS,
       a target with no minimum), because the model card's SOA values are warning levels.
       At 4.6 V out's range need not be narrowed.
     - Row ``reversal_junction`` (reversal bench at ff_hot, highest V(out) against vss):
       4.60 V.
   * - F6
     - major
     - The start-up fault's pending row blamed the sign-off tool, but the tool counts a run
       with no figure as a crash, as documented, and the start-up bench printed nothing when
       it refused a run.
     - The start-up bench prints the bias operating point (mean of the last 5 us) in every
       run, before it judges the run, and the new row ``bias_point`` holds it to 16 to
       34 uA at every corner and both ramps. The fault names that row, and the pending row
       is gone.
     - The planted fault ``tests/faults/startup_gate.patch`` fails ``spec:bias_point`` in
       every CI run (0 uA at five runs and 114 uA at ff_hot with the 1 ms ramp, from a
       scratch configuration with the start-up rows alone). Without the fault the point is
       22.99 to 26.06 uA.
   * - F7
     - margin
     - Calibration took 81.5 of the 100 us allowed, with the settle count of 40 clocks and
       4 clocks a decision set by estimate.
     - The counts now come from measured settling with a margin of at least two. The
       range check holds each trial for one clock (sense lands 10 mV clear of calref within
       0.19 us), the search for three (a trial settles to a tenth of a tap within 1.05 us),
       and the settle count is 8 clocks (the bias and Vref reach 0.1% within 2.43 us of
       bias_ok). Calibration takes 46 clocks from the release of rst_n.
     - Rows ``range_settle``, ``trial_settle`` (calstep bench) and ``ready_settle``
       (start-up bench) at every corner, controller testbench case E5 (46 clocks for every
       target 0 to 62), and row ``calibration_time``: 45.5 us at every corner in the CI run of
       b81db66, against 81.5 us before. There the range check took at most 0.196 us, a search
       trial 1.073 us and the bias 2.53 us (all at ss_cold). The calibration steps at the
       crossings are recorded below; the start-up bench was not run there.
   * - G1
     - critical
     - At rest after a pulse with el at vddh, a gate-to-drain oxide short of an el-side
       switch held at vss by its driver lets vddh drive about 1.9 mA through the electrode
       for as long as the stage rests, and the listed fault table had no gate shorts.
     - Every switch gate in the path is driven through a MIM of about eight times its gate
       capacitance, so a gate-oxide short reaches no rail. The reset and bottom switches
       are restored to the bottom plate, so their coupling capacitor shorted does not
       reach el either. The top switch is restored to g, because restored to its plate it
       took 99 mV at 1 mA, and its coupling capacitor shorted still reaches el through the
       guard, about 1 to 2 uA at rest (read from the netlist, design notes). That case is a
       known miss in ``signoff/pending``. The table has gate-to-drain and gate-to-source
       shorts of every switch and the guard.
     - Rows ``hfcs_fault_peak`` and ``hfcs_fault_dc`` (three single-fault cases at tt,
       ``tb/hfcs_faults.py --ci``, in ``review/hfcs.toml``) and the whole table
       (``make hfcs-faults``, 43 cases as listed now, the bleeds included). Not run yet: on
       the analog top the bursts stop with 'timestep too small' (``signoff/pending``). The
       planted fault for this finding (a top switch driven straight from its driver) is not
       built, because it needs those rows.
   * - G2
     - critical
     - A reversed electrode lifts el to vddh + 1.0 V between phases, where a pMOS or
       transmission gate would forward-bias its drain-to-well diode past both capacitors.
     - An hv nMOS guard with its gate on vddh is the first device from el, with nMOS only
       behind it and no n-well on el or behind the guard; el gets the range 0 V to
       vddh + 1.0 V.
     - Rows ``hfcs_rest_hv`` and ``hfcs_rest_current`` (``hfcs_rest`` bench, ff_hot, the
       stage at rest), in ``review/hfcs.toml`` while the stage is out of the analog top. In
       a run of the bench at ff_hot with the stage in the analog top (``signoff sim
       signoff/joitrim.toml hfcs_rest --corner ff_hot``, the stage as a schematic, commit
       aee6e5e) el started at 4.60 V, g stayed
       at 3.14 V, the highest voltage across any stage device was 2.55 V and 0.14 nA flowed
       into el. A burst started from that state stopped the simulation with 'timestep too
       small', so the phase-2 start is left to the stage bench's state at -1.0 V, which is
       pending.
   * - G3
     - major
     - A gate-delay oscillator runs 1.55 times slower at ss_cold, where vddh is lowest, and
       the ramp I T_h / C then takes all of the 0.4 V left for the stage.
     - T_h comes from a relaxation oscillator timed by an rppd resistor and a MIM, with the
       threshold at 3/4 of its own rail, so the ramp tracks the stage's MIM and leaves the
       resistor's spread. The budget is taken at the longest T_h, 30.9 ns at ss_cold
       (``make blocks``, schematic). The 200 pF option is dropped.
     - Row ``hfcs_stage_drop`` (``make blocks``, the stage's own bench with an ideal sink).
       In ``signoff sim review/blocks.toml hfcs_switches --corner ss_cold --at th=32n``,
       with the gates restored as drawn now, the stage took 352 of the 400 mV (guard 11,
       switches 39, ramp and change-over 302), so out would sit at 0.648 V with el at
       1.0 V. Row ``hfcs_out_low`` on the analog top is pending with the stage bench.
   * - G4
     - major
     - A non-overlap between the branches leaves out open for about 1 ns twice a period; X
       collapses and the loop settles offset by 8 to 16 mV, a charge error of +1.2 to +2.5%
       that differs by about 1% between the phases.
     - The conduction phases overlap by about 1.4 ns (1.35 to 1.53 ns over the corners and
       crossings, ``make blocks``), and the non-overlap is only between each capacitor's
       conduction and its reset (1.5 to 2.2 ns).
     - Row ``hfcs_ratio`` (stage bench, every corner, the end of phase 1 and the start of
       phase 2) and row ``hfcs_pulse_balance`` (the whole circuit at tt), both pending. On
       the stage's own bench with bench phases the charge through el equalled that into out
       within 0.03% at the three corners.
   * - G5
     - major
     - A 100 us HFCS phase at 20 to 40 MHz is 0.5 to 1 million time points, beyond CI, and
       the charge row had no source at ss_cold and ff_hot.
     - The stage bench runs 8 periods after 0.6 us at each of two states at every corner,
       the whole circuit at tt two 1 us phases, and three single-fault cases. The charge of
       a 100 us phase is the direct-mode current times 100 us times the stage's ratio,
       labelled as model. ``make hfcs-long`` runs two 100 us phases.
     - Row ``hfcs_phase_charge`` (model, every corner), pending with the stage bench. The
       runs cost more than planned: the analog top takes 10 to 20 ps steps at each
       change-over, about 10 minutes of one core per microsecond of switching, and the
       runs stop with 'timestep too small' (design notes). These benches are in
       ``review/hfcs.toml`` until they run through.
   * - H4
     - major
     - CI was planned to stay within 180 CPU-minutes with the HFCS stage's runs, but took
       373 CPU-minutes on one machine at b81db66 with no HFCS run (144 at 69daa12 on a
       faster one), and every block still to be drawn would make each bench dearer.
     - The trim search takes three operating points in place of the SAR's six, the loop
       bench starts each code's operating point from a nodeset, and the linearity sweep
       runs down from code 63 (design notes). The HFCS stage's runs come with its macro.
     - ``.ci/run`` on a clean clone of 33d791b with all nine blocks extracted: 26.2 minutes
       and 148 CPU-minutes on 8 cores, every configuration SIGNOFF PASS; the core time of
       each bench is in ``doc/ci_cost.md`` (``make run-cost``).

Recorded runs
-------------

Crossings, from ``make crossings`` (``review/crossings.toml``, unit array extracted, the
other blocks as schematics). Each block's shortest bench ran once at each of the seven
crossings of the specification's ranges, and the SAR's trim search ran with 30 mismatch
samples at each. The samples at the six crossings after the first, and the loop bench after
its change (see the design notes), were run by ``signoff sim review/crossings.toml trim``
and ``... loop`` with the same configuration. Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, vdd, vddh, passives
     - spare taps, worst of 30 (at least 4)
     - calibrated error, worst of 30 (2.5%)
     - phase margin, deg (at least 55)
     - V(X) out reopened (1.32 V)
     - lv terminals, vdd absent (1.32 V)
     - compliance (1%)
     - Rout, Mohm (at least 5)
     - comparator decision (50 ns)
   * - ss_cold_bcs
     - ss, 0 C, 1.08 V, 3.0 V, bcs
     - 9
     - -1.07%
     - 68.4
     - 0.61 V
     - 0.89 V
     - 0.0046%
     - 28.1
     - 36.8 ns
   * - ff_hot_wcs
     - ff, 85 C, 1.32 V, 3.6 V, wcs
     - 10
     - -1.16%
     - 72.3
     - 0.54 V
     - 0.61 V
     - 0.0060%
     - 28.4
     - 26.4 ns
   * - ss_hot
     - ss, 85 C, 1.08 V, 3.0 V, wcs
     - 22
     - -0.92%
     - 72.0
     - 0.56 V
     - 0.74 V
     - 0.0053%
     - 25.6
     - 44.6 ns
   * - ff_cold
     - ff, 0 C, 1.32 V, 3.6 V, bcs
     - 27
     - -1.23%
     - 68.9
     - 0.60 V
     - 0.77 V
     - 0.0074%
     - 30.8
     - 21.1 ns
   * - ff_hot_low
     - ff, 85 C, 1.08 V, 3.0 V, bcs
     - 30
     - -1.08%
     - 68.1
     - 0.62 V
     - 0.62 V
     - 0.0049%
     - 28.6
     - 39.2 ns
   * - tt_wcs
     - tt, 27 C, 1.2 V, 3.3 V, wcs
     - 18
     - -1.19%
     - 72.3
     - 0.53 V
     - 0.78 V
     - 0.0060%
     - 29.6
     - 28.4 ns
   * - tt_bcs
     - tt, 27 C, 1.2 V, 3.3 V, bcs
     - 21
     - -1.20%
     - 68.7
     - 0.61 V
     - 0.79 V
     - 0.0061%
     - 28.9
     - 28.3 ns

Bias start-up settles by the end of both ramps (0 us) at every crossing. The comparator's
offset with 30 samples at ff_cold, the crossing with the largest systematic part, is
-7.95 mV at worst (limit 9 mV), its decision at 1.0 V and 1.6 V common mode takes 15.6 to
44.6 ns, and the level shifter stays below 0.18 V with vdd absent and switches in 1.3 to
3.9 ns. Before the bias core was moved near its zero-temperature-coefficient point the
calibrated trims at these crossings spanned 5 to 56 before mismatch. They now span 9 to
53 with mismatch.

Rail orders, from ``make review-ramps`` (sink bench, unit array extracted). Reset is
released with vdd at 15 us, or at 35 us when vdd comes second, and calibration time is
counted from that release, so it includes any wait for vddh. Power 0 is the sink run of
every CI run.

.. list-table::
   :header-rows: 1

   * - power
     - sequence
     - corner
     - cal_done after reset
     - trim
     - full-scale error
     - phase errors
     - highest V(X)
   * - 1
     - vdd first, vddh over 1 ms from 20 us
     - tt
     - 882.5 us
     - 33
     - -0.91%
     - -1.03%, -1.02%
     - 0.83 V
   * - 1
     -
     - ss_cold
     - 984.5 us
     - 36
     - -0.52%
     - -0.66%, -0.65%
     - 0.73 V
   * - 1
     -
     - ff_hot
     - 789.5 us
     - 30
     - -0.78%
     - -0.81%, -0.78%
     - 0.76 V
   * - 2
     - vdd first, vddh over 1 us at 20 us
     - tt
     - 84.5 us
     - 33
     - -0.91%
     - -1.03%, -1.02%
     - 0.82 V
   * - 2
     -
     - ss_cold
     - 84.5 us
     - 36
     - -0.52%
     - -0.66%, -0.65%
     - 0.73 V
   * - 2
     -
     - ff_hot
     - 85.5 us
     - 30
     - -0.78%
     - -0.81%, -0.78%
     - 0.76 V
   * - 3
     - vddh first over 1 us, vdd at 20 us
     - tt
     - 81.5 us
     - 33
     - -0.91%
     - -1.03%, -1.02%
     - 0.82 V
   * - 3
     -
     - ss_cold
     - 81.5 us
     - 36
     - -0.52%
     - -0.66%, -0.65%
     - 0.73 V
   * - 3
     -
     - ff_hot
     - 81.5 us
     - 30
     - -0.78%
     - -0.81%, -0.78%
     - 0.76 V

In every variant the trim and the full-scale error equal those of the normal sequence at
the same corner, so the calibration neither starts early nor takes a half-powered
decision. With the 1 ms vddh ramp, calibration waits for head_ok (vddh above about 2.65 V)
and ends 80 to 85 us later.

vdd last (E1), from ``make review-ramps`` (``build/review/ramps_vdd_last``): vddh up over
10 us, vdd ramped over 1 ms from 20 us, and rst_n released when vdd reaches 0.85 V
(728 us at tt, 807 us at ss_cold, 664 us at ff_hot). The controller sees vdd_ok low with
bias_ok high, waits for 1024 clocks of vdd-good, and calibrates once vdd has settled.

.. list-table::
   :header-rows: 1

   * - corner
     - cal_done after reset
     - trim
     - full-scale error
     - phase errors
     - highest V(X)
   * - tt
     - 1135 us
     - 33
     - -0.91%
     - -1.03%, -1.02%
     - 0.82 V
   * - ss_cold
     - 1186 us
     - 36
     - -0.52%
     - -0.66%, -0.65%
     - 0.73 V
   * - ff_hot
     - 1082 us
     - 30
     - -0.78%
     - -0.81%, -0.78%
     - 0.76 V

The trims and errors equal those of the normal sequence. Before the 1 ms wait the same run
at tt calibrated at about 0.95 V and chose trim 29 (-5.58%), and with the first vdd
detector, which tripped below the 0.85 V release at ff_hot, ff_hot chose trim 40 (+11.9%).

Calibration steps and idle current at the crossings (design review F7 and F4), from
``signoff sim review/crossings.toml calstep idle`` at commit b81db66 (unit array extracted,
the other blocks as schematics). The range check's slowest trial lands 10 mV clear of
calref within 0.398 us (ss_cold_bcs, limit 0.5 us), and the search's slowest trial, always
0 to 32, settles to a tenth of a tap within 1.428 us (ss_hot, limit 1.5 us), so the margin
of two holds at every crossing, with the least room at ss_hot. The idle current is at most
3.42 nA (ff_hot_low).

.. list-table::
   :header-rows: 1

   * - crossing
     - range_settle (us)
     - trial_settle (us)
     - idle_current (nA)
   * - ss_cold_bcs
     - 0.398
     - 0.976
     - -0.0004
   * - ff_hot_wcs
     - 0.106
     - 0.960
     - 2.86
   * - ss_hot
     - 0.228
     - 1.428
     - 0.150
   * - ff_cold
     - 0.155
     - 0.643
     - 0.011
   * - ff_hot_low
     - 0.195
     - 0.914
     - 3.42
   * - tt_wcs
     - 0.132
     - 0.937
     - 0.013
   * - tt_bcs
     - 0.220
     - 0.776
     - 0.014

The start-up bench's ``ready_settle`` was not run at the crossings with the new counts, and
neither were ``make review-ramps`` and the rest of ``make crossings``; their recorded
results below come from the controller with the old counts (40 settle clocks, four clocks a
decision).

Comparator and level shifter, from ``make blocks`` (``review/blocks.toml``, schematic):
the comparator's offset with 30 mismatch samples at each corner, its decision time at
1 mV beyond the trip point, and the level shifter with vdd absent and once vdd is up.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - offset, worst of 30 samples
     - 9 mV
     - -5.51 mV
     - -4.05 mV
     - -7.90 mV
   * - decision at cm 1.0 and 1.6 V
     - 50 ns
     - 19.7, 28.4 ns
     - 22.3, 36.9 ns
     - 19.8, 26.4 ns
   * - level_up output with vdd absent, 1 us and 1 ms ramps
     - 0.3 V
     - 0.134, 0.067 V
     - 0.146, 0.091 V
     - 0.108, 0.079 V
   * - level_up edge once vdd is up, slowest of four
     - 50 ns
     - 1.95 ns
     - 3.29 ns
     - 1.63 ns

The offset is mostly systematic (mean -3.1 mV at ff_hot): sense sits behind the 2.00 kohm
resistor and calref behind the bench's 100 ohm, so the kickback of the StrongARM's
regeneration lands unequally. A scratch run with calref behind 2 kohm too gave about
0.2 mV. Matching the source resistances inside the IP is left for a later change, and the
row holds with 1.1 mV to spare at ff_hot.
