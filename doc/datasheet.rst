Joitrim datasheet
=================

Joitrim is a 6-bit current sink with a 1.000 mA full scale for the stimulus electrodes of an
implantable neuromuscular stimulator, on IHP SG13G2. It calibrates itself at every power-up
against an external 2.00 kohm precision resistor, and then sinks code/63 of full scale
from out into the electrode as long as cal_done is high.

The DAC is 63 sg13_lv unit transistors in deep triode, whose gates are driven from the
1.2 V rail, so each conducting unit acts as a switched resistor. A folded-cascode amplifier
on the 3.3 V rail holds their common drain X at Vref through an sg13_hv cascode, and an hv
guard device above the cascode takes the electrode's voltage. Vref is a tap of a 64-tap
rppd ladder fed by a Vgs/R bias current and shunted by a replica unit, so it tracks the
units. At power-up a StrongARM comparator and the SAR in ``joitrim_ctrl`` choose the tap
(the trim) at which full scale through the resistor just stays at or below 1.000 mA.

.. code-block:: text

    vddh ──2.00k (board)──┬── sense ──────────────┐
    electrode (board) ────┤                       │  calref = vddh - 2.000 V
                         out                 ┌────┴─────┐
                    ┌─────┴──────┐  guard    │ cal_comp │ StrongARM, hv, pMOS inputs
     reg_amp ──────►│  cascode   │           └────┬─────┘
     (+) vref       │ limiter,   │  level_up ▲ run│▼ level_down (cmp, bias_ok, head_ok,
     (-) X sense    │ run and ok │     cmp_clk    │              vdd_ok, run_ok)
                    └─────┬──────┘         ┌──────┴────────┐
                          X                │ joitrim_ctrl  │ SAR, SystemVerilog
                  ┌───────┴──────────┐     │ clk rst_n     │──► cal_done, cal_fail
    code_driver ─►│ unit_array 63    │     └──┬─────────┬──┘
      (1.2 V)     │ + replica, dummy │    trim[5:0]  code_dac[5:0]
                  └───────┬──────────┘
                         vss
    bias_gen (Vgs/R) ──► I_0 ──► node T = ladder top ‖ replica unit ──► taps ──► vref

The IP comes as two views, the analog top ``joitrim_analog`` (SPICE, with every block
drawn and the routes between them as estimated loads) and the controller ``joitrim_ctrl`` (SystemVerilog), which are connected as in the
sink bench's fixture. The pins below are those that the system sees once the two are
connected.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 48

   * - pin
     - direction
     - range
     - function
   * - out
     - analog
     - 0.6 V to vddh + 1.0 V
     - sink output to the electrode switch matrix in direct mode, and to the calibration
       resistor
   * - sense
     - analog in
     - 0.8 to 1.8 V
     - comparator (+), Kelvin tap at the calibration resistor
   * - calref
     - analog in
     - vddh - 2.000 V
     - comparator (-), calibration reference
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - analog rail
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - core rail, gate drive of the units
   * - vss
     - supply
     - 0 V
     - ground
   * - clk
     - in, vdd
     - 1 MHz
     - calibration clock
   * - rst_n
     - in, vdd
     -
     - low: sink off; the rising edge starts a calibration
   * - code[5:0]
     - in, vdd
     - 0 to 63
     - stimulus code, used while cal_done is high
   * - hfcs
     - in, vdd
     -
     - HFCS mode select; the controller raises hfcs_run with it, but the stage is not yet
       in the analog top, so out stays the output
   * - cal_done
     - out, vdd
     -
     - calibrated and ready; low while the sink is parked
   * - cal_fail
     - out, vdd
     -
     - calibration failed; the sink stays parked until rst_n
   * - trim[5:0]
     - out, vdd
     - 0 to 63
     - trim found by the calibration, for test

Between the two views run the comparator clock and result (cmp_clk, cmp), run and its
read-back run_ok, the supply flags bias_ok, head_ok and vdd_ok, the HFCS stage's enable
hfcs_run, and the buses trim[5:0] and code_dac[5:0]. The analog top shifts run and cmp_clk up to vddh and the flags down to
vdd itself, so every one of these signals is on vdd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - condition
     - range
     - note
   * - vddh
     - 3.0 to 3.6 V
     - calibration needs vddh above about 2.65 V (head_ok, design review S1)
   * - vdd
     - 1.08 to 1.32 V
     - full scale moves by up to about 2.6% over the range after calibration (note below)
   * - temperature
     - 0 to 85 C
     - see note
   * - out
     - 0.6 V to vddh + 1.0 V
     - above vddh only when the matrix reverses a charged electrode
   * - electrode
     - 1 kohm and 100 nF to vddh
     - phases of up to 100 us at full scale
   * - calibration resistor
     - 2.00 kohm, precision
     - from vddh to out, with sense as its Kelvin tap
   * - calref
     - vddh - 2.000 V
     - driven through 100 ohm in every bench; not needed after cal_done
   * - clk
     - 1 MHz
     - every timing below is given in clocks
   * - vddh ramp
     - 1 us and 1 ms run
     - must end within the 8192-clock start wait
   * - vdd ramp
     - up to 1 ms
     - either rail may come up first

Note that the calibration holds for the vdd and the temperature at which it ran. At the
held trim the full scale moves with both, by up to about 2.6% over the whole vdd range
(design notes, "Calibration on a rising vdd read 5.6% low"), and no row of the
specification covers that drift. A system whose vdd or temperature moves after calibration
should calibrate again (rst_n).

Power-up in either rail order has been run on the whole circuit at the three corners
(design review, "Recorded runs"): vdd first with vddh ramped over 1 us or 1 ms, vddh first
with vdd at 20 us, and vddh first with vdd ramped over 1 ms and rst_n released at
vdd = 0.85 V. Every order ended at the same trim and full-scale error as the normal
sequence. A power-on reset that follows vdd is expected, as in the sink bench.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - terminal
     - rating
     - source and check
   * - vddh to vss
     - 3.6 V
     - the value to which every check holds the hv devices' terminal pairs (row
       ``reversal``)
   * - vdd to vss
     - 1.32 V
     - the lv devices' value in every check (rows ``x_rating``, ``vdd_absent``)
   * - out to vss
     - 12 V
     - the guard's drain-to-bulk junction, BVNPWhv in the HV-NMOS section of the SG13G2
       Process Specification (Rev. 1.2), a target value with no minimum given; in use out
       reaches vddh + 1.0 V, 4.6 V at vddh 3.6 V (row ``reversal_junction``)
   * - out to vddh
     - 1.0 V
     - the operating range; the guard's drain-gate and the cascode's terminals then stay
       within 3.6 V (row ``reversal``)
   * - sense, calref
     - vss to vddh
     - hv pMOS gates of the comparator
   * - clk, rst_n, code
     - vss to vdd
     - lv gates of the controller

The junction rating comes from the process specification because the hv nMOS model card's
SOA values (VDS_MAX 3.0 V, VDB_MAX 1.6 V, switched off in the kit) are warning levels, not
ratings.

Electrical characteristics
--------------------------

.. include:: datasheet_tables.rst

Typical performance
-------------------

.. include:: datasheet_plots.rst

Calibration sequence
--------------------

A calibration starts at every rising edge of rst_n. The controller raises run with
code_dac at 0 once it sees bias_ok and vdd_ok, and waits until bias_ok, head_ok, vdd_ok
and run_ok have held together for the settle count. A range check then sets code_dac to 63
and tries trim 63, which must sink more than 1 mA (cmp high), and trim 0, which must sink
less (cmp low), each held for one clock before the comparator is clocked in the second.
The SAR then decides one trim bit every four clocks from the MSB: the trim is held for
three clocks and the comparator is clocked in the fourth, and a bit is dropped when cmp is
high. The result is the largest trim whose full-scale current is at most
1.000 mA. After three more clocks in good condition the trim is held, cal_done rises, and
code_dac follows code.

.. list-table::
   :header-rows: 1
   :widths: 20 20 12 12 36

   * - step
     - clocks
     - code_dac
     - trim
     - decided by
   * - reset release
     - 2
     - 0
     - 0
     - reset synchroniser
   * - settle
     - 8, or 1024 when vdd came up after vddh
     - 0
     - 0
     - bias_ok, head_ok, vdd_ok and run_ok held, seen through a two-stage synchroniser
   * - range check
     - 2 + 2
     - 63
     - 63, then 0
     - cmp high at trim 63 and low at trim 0, else cal_fail
   * - search
     - 6 x 4
     - 63
     - MSB first
     - cmp high drops the bit under test
   * - confirm
     - 3
     - 0
     - result
     - conditions still good
   * - done
     -
     - code
     - result
     - cal_done high

With both rails up, a calibration takes 46 clocks from the release of rst_n in the
controller's testbench (design review, E5 and F7), and the ``calibration_time`` row gives
the whole-circuit figure. The counts rest on two measured settling times, each held by a
row with a margin of two: a trial's trim step settles at sense to a tenth of a tap within
half a clock (``trial_settle``), and the bias current and Vref settle to 0.1% within half
the settle count of bias_ok (``ready_settle``). When vdd_ok is seen low while bias_ok is high, vdd is taken to be
still rising after vddh, and the settle waits for 1024 clocks of vdd-good, the slowest vdd
ramp allowed.

A lost start condition during the range check or the search aborts it with code_dac at 0
within three clocks and returns to the settle, once. A second abort, a failed range check,
or start conditions that do not come within 8192 clocks raise cal_fail, and the sink stays
parked (run low, code_dac 0) until the next rst_n. The comparator stuck at either level
therefore ends in cal_fail, never in cal_done.

Once calibrated, the trim is held until rst_n. A loss of bias_ok or vdd_ok parks the sink
and drops cal_done. bias_ok falls only when vddh sags far below its 3.0 V minimum (the dip
run sags to 1.5 V). A shallower sag below 3.0 V is not flagged, and the sink keeps running
with cal_done high and its full scale not held. A phase during which cal_done falls is cut
at that moment: the sink stays off for the rest of it, so the charge delivered follows
from the time at which cal_done fell, and the sequencer can balance it in the next phase.
The sink resumes at the held trim, and cal_done rises again, once both flags have been back
for 20 clocks, run_ok is seen and code has been back at 0. head_ok is ignored after a
successful calibration, so calref and the calibration resistor may be switched away.

Between phases the cascode is parked too. Two to three clocks after code reaches 0 the
controller drops run, which pulls the cascode gate and X low, so the leakage of the off
units no longer flows from out (``idle_current`` row). Any nonzero code raises run in the
same instant as it reaches the DAC, and the phase then starts from that parked state, as
the ``settling`` row's step does. cal_done stays high throughout.

HFCS mode
---------

The HFCS output stage is designed and benched as blocks but is not yet part of the analog
top, for the reasons at the end of this section. Once it is, with hfcs high the electrode
will be connected to el, and the sink's current will reach it through
two on-chip capacitors, C_A and C_B (101 pF each, 12 MIM tiles of 75 by 75 um). Each
conducts for a half-period of about 25 ns while the other is discharged by its reset
switch, so the electrode is never DC-coupled to the sink. An hv guard with its gate on
vddh is the first device from el, and every device behind it is an nMOS in the substrate,
so el may rise to vddh + 1.0 V between phases with no path to vddh or the substrate. Every
switch gate is driven through a MIM of about eight times its gate capacitance, so a
gate-oxide short passes no DC to el. Calibration always runs in direct mode on out, and the same trim serves both modes.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - behaviour
   * - clock
     - relaxation oscillator timed by an rppd resistor and a MIM, divided by two for equal
       half-periods; T_h is 25.5 ns at tt, 30.9 ns at ss_cold and 21.1 ns at ff_hot
       (``make blocks``, schematic)
   * - enable
     - the controller's hfcs_run, high while hfcs, cal_done and a nonzero code hold; the
       clock starts within 1.4 ns and every switch opens within 1.8 ns of its edges
   * - change-over
     - the conduction phases overlap by about 1.4 ns (make-before-break on both sides), and
       each capacitor's reset starts and ends about 1.5 to 2 ns clear of its conduction
   * - at rest
     - every switch between the capacitors and the sink open; the drivers parked at vddh/2
   * - area
     - 148,400 um2 of MIM in the two branches and their coupling capacitors, 85% of the
       kit's recommended MIM per chip

The stage has been simulated on its own, with bench phases and an ideal 1 mA sink
(``tb/hfcs_switches.sp``): at ss_cold with T_h = 32 ns it takes 352 of the 400 mV left for
it at the end of a phase, the charge through el equals the charge into out within 0.03%,
and no gate sees more than 2.9 V at the three corners (design review G3 and G4). The
headroom figure comes from the stage as drawn now; the charge and gate figures come from
its first cut, whose bottom switch was restored to out. As drawn now, the reset switch's
gate-to-drain voltage reaches 3.2 V at ss_cold. With el at vddh + 1.0 V and the
stage at rest at ff_hot, g stayed at 3.14 V, the highest voltage across a stage device was
2.55 V, and 0.14 nA flowed into el (``hfcs_rest`` bench, run while the stage was in the
analog top). In the analog top the stage's transients stopped with 'timestep too small'
within the first microsecond of switching, and some operating points of the DC benches
failed at ss_cold, so the stage was taken out again. The charge of a phase through el, its
ratio to direct mode and the supply current in HFCS mode have no figures yet
(``signoff/pending``). The plan for them is in
``review/hfcs.toml``: the charge of a 100 us phase as the direct-mode current times 100 us
times the ratio measured at the end of phase 1 and the start of phase 2, labelled as model.

Single faults
~~~~~~~~~~~~~

``make hfcs-faults`` runs every case of the single-fault table as a netlist variant
(``joitrim/faults.py``) of a 0.5 us full-scale burst at trim 32 followed by 1 ms at rest,
at tt and ff_hot, and writes the tables below. A case meets the table when the highest
100 ns mean of the electrode current stays within full scale plus 5% and the DC into el
over the 1 ms after the burst is at most 25 nA. The drivers, the clock block and every
device before the coupling capacitors reach el only through a capacitor, so their failures
show as a gate that is held or stopped, which the clock cases cover.

The table has not been run yet, for the reason above, so it is not given here. The cases
were read against the netlist instead, device by device. Every one of them leaves a
capacitor or an open switch between el and any rail at rest except one: the top switch's
coupling capacitor shorted joins its driver to g through the 71 kohm restore resistor, and
g reaches el through the guard, about 1 to 2 uA (design review G1).

Output current noise
--------------------

.. include:: datasheet_noise.rst

Layout and area
---------------

Every block of the sink is drawn, each by a short script in ``layout/``, and every bench of
``signoff/joitrim.toml`` simulates their extracted netlists. The areas below are the
drawn outlines, which LVS reports in each block's own ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 18 26 14 42

   * - block
     - size
     - area
     - matching and straps
   * - unit_array
     - 61.0 by 87.7 um
     - 5350 um2
     - 63 units and the replica on an 8 by 8 common-centroid grid inside a ring of dummies
   * - cascode
     - 63.4 by 27.8 um
     - 1763 um2
     - guard and cascode as 20-finger hv devices; the 1 mA straps add 0.56 ohm on the out
       side and 0.19 ohm on the X side
   * - reg_amp
     - 128.4 by 139.0 um
     - 17842 um2
     - input pair interdigitated finger by finger with dummies, mirror and folding sinks on
       common centroids, 1.5 pF MIM over the sinks
   * - trim_ladder
     - 146.1 by 53.7 um
     - 7838 um2
     - the string as one run of rppd columns with end dummies, the bottom resistor in two
       rows above and below it and centred on it, the switch tree and the 2 pF MIM
   * - bias_gen
     - 119.6 by 64.8 um
     - 7751 um2
     - the I_0 mirror as one interleaved island on a common centroid with rail dummies,
       R1 as six rppd segments with vss dummies; the segments' end resistance makes R1
       0.7% above its schematic, which calibration takes up
   * - cal_comp
     - 23.8 by 40.0 um
     - 952 um2
     - input pair interleaved with three dummies, latch and reset devices mirrored about
       its axis, equal wiring from sense and calref and mirrored tracks for each pair
   * - level_up
     - 25.4 by 9.3 um
     - 237 um2
     - rows on shared rails, the lv input inverter in its own vdd well
   * - level_down
     - 4.7 by 7.1 um
     - 33 um2
     - one nMOS and one pMOS row
   * - code_driver
     - 19.6 by 5.9 um
     - 116 um2
     - one nMOS and one pMOS row

The blocks add up to 42,251 um2 (two level_up and five level_down instances are used).
The routes between the blocks are still estimated wire loads in the analog top, and the
sink is not yet one macro, so the area of the whole IP is not known.

.. figure:: unit_array_layout.png
   :width: 60%

   Unit array layout, drawn by ``layout/unit_array.py`` into ``build/gds/unit_array.gds``.

.. figure:: cascode_layout.png
   :width: 60%

   Cascode layout, drawn by ``layout/cascode.py``.

.. figure:: reg_amp_layout.png
   :width: 60%

   Regulation amplifier layout, drawn by ``layout/reg_amp.py``.
.. figure:: trim_ladder_layout.png
   :width: 60%

   Trim ladder layout, drawn by ``layout/trim_ladder.py``.

.. figure:: bias_gen_layout.png
   :width: 60%

   Bias generator layout, drawn by ``layout/bias_gen.py``.

.. figure:: cal_comp_layout.png
   :width: 60%

   Comparator layout, drawn by ``layout/cal_comp.py``.

.. figure:: level_up_layout.png
   :width: 40%

   level_up layout, drawn by ``layout/level_up.py``.

.. figure:: level_down_layout.png
   :width: 20%

   level_down layout, drawn by ``layout/level_down.py``.

.. figure:: code_driver_layout.png
   :width: 40%

   Code driver layout, drawn by ``layout/code_driver.py``.