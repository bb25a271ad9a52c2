Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix.

Replica unit missing from the array
-----------------------------------
Node T rose to 1.36 V at tt in the first bias test, far above the 0.3 V expected. The
array generator paired every cell with its point mirror, and the mirror of one bit-5 pair
was the replica's cell, so the replica was overwritten. The 8x8 core has 32 mirror pairs,
so the innermost pair now holds the replica and the single bit-0 unit.

Clamp leakage cut the loop gain
-------------------------------
The first cascode gate clamp was two diode-connected hv nMOS of 1 um by 1 um. They passed
26 nA at tt and 128 nA at ff_hot with the gate at its normal 1.1 to 1.2 V, and against the
amplifier's 200 Mohm output this dropped its gain at code 63 from 88 dB to 39 dB at ff_hot
(X then 1.1 mV low, about 0.4% of full scale). Devices of 0.5 um by 4 um cut the leakage
about sixteen times, but see the next note.

Diode clamp could not protect X
-------------------------------
With out opened for 2 us at code 1 and reconnected, X reached 2.68 V at ff_hot with the
0.5 by 4 um clamp and 2.19 V with the 1 by 1 um one (stress bench). While out is open the
amplifier winds the gate up to wherever the diodes carry its 20 uA, 2.56 V at ff_hot, and
the cascode then lifts X on reconnection. No fixed diode stack works at every corner,
because the hv thresholds move 0.17 V per device between ss_cold and ff_hot and the
normal gate level moves with them. The clamp was replaced by a limiter referenced to X: a
small replica of the cascode on the same gate and source, fed from bias_gen, whose drain
falls once the cascode's Vgs would carry a few mA and turns on a pMOS that pulls the gate
down. X then peaks at 0.61 V at ff_hot and 0.55 V at ss_cold. In regulation the pMOS is
off, so it costs no loop gain.

Regulation amplifier gain at ff_hot
-----------------------------------
With Vref at 0.1 V and code 1 the amplifier output sits at 0.53 V at ff_hot, which left the
L = 1 um nMOS cascodes 0.25 V of Vds and only 67.8 dB of gain. L = 2 um cascodes with the
bias replica scaled to match give 72.3 dB there, for about 1.5 degrees of phase margin.

Open-loop slew read low
-----------------------
The amplifier's slew first read 3 V/us. A 50 mV step on the input steers only about 57% of
the 20 uA tail because the pair runs at gm/ID 11. With 0.2 V of overdrive the slew reads
9.4 V/us, which matches 20 uA into about 2.1 pF. This was a bench fault, not a circuit one.

ngspice vectors lost between analyses
-------------------------------------
Control-language vectors made after an analysis belong to that analysis's plot, so the
next `op` hid them and the code loop of the linearity bench stopped after one pass. Every
loop vector is now made before the first analysis, where it lives in the const plot, and a
waveform vector gets a name of its own (`istep`), because assigning a waveform to an
existing const vector kept only its first point. Likewise `meas` results of one `ac` are
lost when the next `ac` runs, so the loop bench copies each into a const vector first.

Figures printed twice
---------------------
A `meas` prints its result as `name = value`, which the sign-off tool reads as a figure.
The decks therefore measure under other names (`m_iq`, `ih_avg`) and echo the figure once.

Whole-circuit transient too slow
--------------------------------
The first sink run took 141 s of CPU for its first 20 us, with eleven Newton iterations a
time point and the PSP model load taking 87% of the time. With `reltol=1e-3` in place of
`1e-4` (gear integration kept) the same 20 us took 20 s. The sink and iq benches use
`reltol=1e-3`, which leaves the charge of a phase well inside its 2.5% limit, and the DC
benches keep `1e-4`.

d_cosim vector order and image path
-----------------------------------
The Icarus shim fills the d_cosim vectors in port order with each bus MSB first, so the
wrapper lists code, trim and code_dac from bit 5 down. ngspice lowercases the path of the
vvp image, so CI links a lowercase copy of a checkout path that has capitals. The path is
written with `$ROOT`, which the sign-off tool replaces with the project root.
Only one analysis may run in a deck with d_cosim, because a second one leaves the
co-simulation with no ports. The sink bench therefore runs one transient and no trim search.

Icarus `$isunknown` on a concatenation
--------------------------------------
The controller testbench reported unknown outputs although every bit was known, because
Icarus 13 can return 1 for `$isunknown` on a concatenation. The testbench now calls it on
each port and ORs the results.

Comparator kickback offset
--------------------------
The first StrongARM read -1 mV as +1 mV and needed 20 mV of overdrive. The tail and the
internal nodes swing about 3 V through the input pair's gate capacitance, which kicks
sense (behind 2 kohm) and calref (behind a lower impedance) by different amounts. A weak
tail (1/8 um) and an 8/2 um pair leave about 1 to 2 mV of systematic offset at ff_hot with
a 2 kohm and 1 kohm source, which is 0.1% of full scale at the sense pin and inside the
comparator's share of the full-scale budget. Small kick-cancelling capacitors to clkb did
nothing, because they inject at the edge while the harmful kick builds over 10 ns.

Level shifter state with vdd absent
-----------------------------------
A plain cross-coupled level_up settled with out at 0.87 V when vddh ramped with vdd
absent. A MIM capacitor from node a to vddh, one from out to ground, a weak pMOS pulling a
up while out is low, and a keeper on b now hold out low at both ramp rates and every
corner.

DC operating points need gmin stepping
--------------------------------------
Every operating point of the whole analog top, and of the regulation loop alone, falls back
to dynamic gmin stepping (about 900 Newton iterations, 5 to 7 s each with the extracted
blocks), and nodesets on the latches did not change that. The first Newton run ends with
a singular matrix and NaN node voltages, which are reported in the ladder's rppd segments.
A DC sweep continues from the previous point when code steps, but not when trim steps. Each
of the 64 points of the coverage sweep falls back to gmin stepping, and with the trim bits
moved between taps in steps of 0.1 V, 52 of the 757 points still did. The DC benches
therefore keep their operating points few, six for the trim search and one at the start of
each code sweep, and the linearity bench reuses the accepted trial's operating point for
the calibrated error rather than solving it again.

A nodeset taken from a converged operating point does converge in 14 to 32 iterations
(0.3 to 0.5 s). It needs the regulation amplifier's named nodes, node T, Vref, the sense
line, iamp, ilim, out and the trim decoder's outputs, and it only holds near the trim it
was taken at (trim 32 from a nodeset at 33 converges, 16 and 63 do not), so it is not used.

Electrode discharged through the sink before the step
-----------------------------------------------------
The step bench first settled in 9.8 us at ff_hot and delivered only 0.17 mA. Its electrode
capacitor had only a 100 Mohm path to set its DC point, and at code 0 the off units' leakage
at 85 C pulled out down to X through the cascode, so the capacitor started charged to
-3.4 V and starved the sink. The capacitor now starts discharged (`.ic` at vddh), and the
step settles in 0.26 us at ff_hot.

Two analyses with d_cosim
-------------------------
A sink deck with `.tran` and `.meas` lines in the netlist and `run` in its control section
ran the transient twice in batch mode, and the second run left the co-simulation with no
ports ("mismatched XSPICE/co-simulator input counts: 10/0"), so every sink figure was lost.
The sink deck now runs one `tran` from its control section and measures there, reading its
schedule from sources whose values are the schedule's parameters.

Limiter node stalled the transient
----------------------------------
With the gate limiter in, the sink transient crawled at 0.1 ns steps from 100.5 us on, with
no node visibly moving. The replica's drain (ilim) is a high-impedance node with almost no
capacitance, and it held the solver's step down. A 0.1 pF MIM capacitor from ilim to vddh
removed the stall (the first 102 us then took 2.2 minutes) and still lets the limiter act
within about 10 ns.

X floated up with vdd absent
----------------------------
With vdd at 0 V and vddh ramping over 10 us, X reached 1.52 V at ss_cold (absent bench).
Every unit is off then and the cascode gate is held low, so X had no path to ground and the
ramp coupled it up through the cascode's capacitance. An hv nMOS on X driven by run_b now
holds it low whenever run is low, and the highest lv terminal is then node T at 0.90 V.

Whole-circuit transient stalled at ff_hot
-----------------------------------------
At ff_hot the sink transient crawled at 0.15 ns steps from 42 us on, during the settling
wait, with no node visibly moving. Relaxing the step-control tolerance (trtol) did not help.
With abstol = 100 pA and vntol = 10 uV the stall went, but ss_cold then stopped with
"timestep too small" at 80.5 us. With abstol = 100 pA alone (vntol at its default) the sink
ran to the end at all three corners in about 5 minutes each, as it did with chgtol raised
to 0.1 pC. The sink bench uses abstol = 100 pA, far below any current that its figures
depend on.

Limiter replica cut the output resistance
-----------------------------------------
With the limiter's replica at 1/200 of the cascode, the output resistance at ff_hot fell to
3.3 Mohm, under the 5 Mohm limit (CI run), and a 1/667 replica gave 1.5 Mohm at tt. The
replica's current also flows into X, so when out moves and the loop trims the cascode's Vgs
to hold X, the replica's share moves the other way and reaches out. Rout is then about
(gm_cascode / gm_replica) r_o, and r_o of the L = 0.45 um cascode is only 4 kohm at 1 mA.
The replica is now 0.15/4.5 um (about 1/8000) fed 0.4 uA, which gives 26 to 29 Mohm at the
three corners. Removing the replica altogether gave 277 Mohm at tt. The DC difference of
two operating points that the rout bench first used was within the solver's tolerance of
such small currents, so the bench now takes Rout from a 10 Hz AC analysis.

Bias start-up run stopped at ss_cold
------------------------------------
The 1 ms vddh ramp of the start-up bench stopped at ss_cold with "timestep too small" at
node nb of the bias core, 735 us into the ramp, after the limiter's bias branch was cut to
0.4 uA (CI run). With abstol = 100 pA, as in the sink bench, all six start-up runs complete
and the bias is within 2% at the end of every ramp.

Trim range used up at the crossings
-----------------------------------
With the bias core at 0.5 uA/um the calibrated trims spread from 5 (ss, 0 C, bcs passives)
to 56 (ff, 85 C, wcs passives) before mismatch, too close to the ends for 4 spare taps with
the reference path's mismatch. Vgs of the core's nMOS fell about 8% from 0 C to 85 C. The
core's nMOS is now 6/4 um at 4 uA/um, just above its zero-temperature-coefficient point
(Vgs 1.17 V, moving about 1% over temperature), and R1 is 48.1 kohm, which brings the
typical trim to 33. The trims then span 11 to 52 over the three corners and seven crossings
(trim search on the schematic). What remains comes from the passives (about 20% between bcs
and wcs) and from the replica, whose drain sits at V_T rather than Vref, which matters most
at ss, 0 C with bcs passives, where I_0 and V_T are highest and the gate overdrive lowest.

Start-up bench stalled at the 1 ms ramp
---------------------------------------
With the new bias core the 1 ms start-up run stopped with "timestep too small" at node nb
220 us into the ramp when the step limit was 0.5 us, and ran cleanly at 0.1 us. The run at
20 ns steps took 5.7 minutes. The step limit is now 0.1 ns per microsecond of ramp (at least
20 ns), 100 ns for the 1 ms ramp, and the whole start-up bench runs in about 2 minutes.

X lifted to 1.5 V when run rose before vddh
-------------------------------------------
With the repaired sequence the controller first raised run right after reset, with code 0.
In the sink run with vdd first and vddh ramped over 1 us, X reached 2.12 V at tt, and still
1.51 V after the cascode gate was also held low until bias_gen's ok rose: ok rises at about
2.3 V, part-way up the ramp, and for the rest of the ramp the amplifier is not yet in
control and nothing but the off units' leakage pulls X down at code 0. run now rises only
once the synchronised bias_ok and vdd_ok are both high, so the ramp is over by then, and the
analog gate on ok stays as a second guard that also parks the sink at once when the bias
fails.

Dip bench measured at the last time point
-----------------------------------------
The first dip run gave no figures because `meas find ... at=` the last time point of the
transient is out of its interval, and its ready window ran to the end of phase 1, where the
code falls and the turn-off edge sank 1.41 mA for a few nanoseconds. The trim is now read
1 us before the end and the window closes 10 ns before the code falls.

Controller result taken at a lost condition
-------------------------------------------
With a confirm of one clock, a headroom loss 10 ns after the last comparator clock left
trim 15 held for a true trim of 14, because the synchroniser shows the loss only after the
last decision is taken. A result is now taken only after three more clocks in good
condition, which the testbench covers with a case of its own.

Array straps for bits 2 and 3
-----------------------------
The first drawn straps predicted 0.08 LSB of wiring DNL at the 31 to 32 carry, because
bits 2 and 3 ran thin row buses from their edge units to the central trunks, and their
resistance times weight was about 91 ohm against 24 ohm for bit 5. Wider buses and trunks
for bits 0 to 3 keep resistance times weight between 55 and 67 ohm for every bit, so the
predicted wiring DNL is under 0.003 LSB.

Array DRC at the finger vias and wide trunks
--------------------------------------------
The first array drawing had 44 errors each of V1.c and V1.c1, because the Metal1 fingers
stopped 0.05 um inside the 0.3 um track, and 2 errors of M3.f, because Metal3 trunks over
5 um wide were spaced 0.5 um where the rule wants 0.6 um after 10 um of parallel run. The
fingers now run 0.16 um past the via centre, and wide trunks are spaced 0.6 um.

Development scripts removed
---------------------------
The throw-away scripts of the first cut in `tb/dev` are gone. The comparator's offset and
decision runs and the level shifter's start-up became the `comparator` and `shifter`
benches (`make blocks`), the regulation-loop deck is covered by the loop bench, and the
controller's co-simulation deck by the sink bench.

Calibration on a rising vdd read 5.6% low
-----------------------------------------
With vddh up, vdd ramped over 1 ms and rst_n released at vdd = 0.85 V (sink, power 4, tt),
the calibration ran as soon as vdd-good held, at vdd of about 0.95 V, and chose trim 29.
With vdd at 1.2 V the full scale then sank 5.58% low. The replica cancels the units' gate
drive only to first order: its drain sits at V_T, about 1.5 times Vref, so full scale
moves about 2.2% per 100 mV of vdd. When vdd_ok is seen low while bias_ok is high (vdd
coming up after vddh), the controller now waits until vdd-good has held for 1024 clocks,
the slowest vdd ramp allowed, and the wait for the start conditions times out after 8192
clocks. With vddh last, both flags rise together and the normal 40 clocks apply. The rule
only helps if vdd_ok is still low when rst_n is released: at ff_hot the first vdd detector
tripped at 0.80 V, below the 0.85 V release, no wait was taken and the full scale came out
11.9% high. The detector's nMOS is now 3/4 um, which trips at 0.84 to 1.02 V over the
corners and crossings (0.875 V at ff_hot, 1.02 V at ss, 0 C with bcs passives, 60 mV below
the lowest vdd). A calibrated part whose vdd later moves across its range still moves with
it, by up to about 2.6% over 1.08 to 1.32 V, which no row covers.

bias_ok high at low vddh
------------------------
In the sink with vddh ramped over 1 us, bias_gen's ok rose for about 0.2 us while vddh
passed 0.93 to 1.6 V, before the core regulates. The mirror that should hold nd high is
starved there while the copy of the core's nMOS already conducts. It does no harm as it
stands, because run needs the synchronised bias_ok and vdd_ok, and a calibration also
needs head_ok (vddh above about 2.65 V) for 40 clocks, but the flag is not a reliable
vddh detector below about 1.6 V.

Loop bench out of compliance at a crossing
------------------------------------------
At ss, 0 C with bcs passives the loop bench gave no phase margin: at some codes the loop
gain never crossed 0 dB. The bench held trim 32 and fed out from vddh - 1.5 V through the
electrode's 1 kohm, so with that crossing's high full scale (about 1.4 mA at trim 32, where
the calibration picks trim 10) out fell to 0.1 V and the guard and cascode left
saturation. The bench now finds its trim as the SAR does, the largest whose full scale is
at most 1 mA, and feeds out from vddh - 0.5 V, the electrode's capacitor at mid-phase, so
out sits near vddh - 1.5 V. The margin there is then 68.4 degrees.

Dip run stopped in the last decision
------------------------------------
In the CI run the dip bench stopped with "timestep too small" at 92.5 us at tt, during the
comparator's regeneration in the last decision of the calibration, although the sink bench
runs the same sequence with the same options. The stop repeats exactly with trtol = 3, and
goes away with chgtol = 1e-16 or with a 10 ns step limit. The dip bench uses chgtol =
1e-16, which costs no time.

Reversal bench lost its code sources
------------------------------------
The reversal bench still altered the six code sources that the shared decoder replaced, so
it gave no figure in the CI run. It now steps the decoder's number from 0 to 63.

Start-up run stopped once calref had its source impedance
---------------------------------------------------------
Once the start-up bench fed calref through 100 ohm, the 1 ms ramp stopped with "timestep
too small" at ss_cold in the CI run of a938fc7 (node nb, 714 us into the ramp), and at the
ff, 0 C crossing (node calref). Both stops fall where the core takes over from its start-up
device: below about 1.9 V of vddh the start-up device holds np low and the mirror gives
about 80 uA, with the sink still held off; as na reaches the threshold of xms3 the start-up
device lets go and the core snaps to its operating point. The calref node, a gate behind
100 ohm with no wire load, was the stiffest node there. Tighter abstol, chgtol or the
trapezoidal method each moved the stop to another corner. The bench now loads calref with
its 50 fF wire, as joitrim_analog does, and integrates with first-order gear; all six runs
at the corners and all fourteen at the seven crossings then complete (signoff sim of the
start-up bench), with the bias within 2% at the end of every ramp.

Unit law of the model
---------------------
The model's first unit law was the square-law triode current with one mobility term,
I = K (Vov - n Vds/2) Vds / (1 + theta Vov). Fitted to a DC sweep of the kit's unit at tt
(Vgs 1.1 to 1.3 V, Vds 0 to 0.6 V, a one-off deck on the model bench's netlist) it missed
by up to 2%, four times the agreement the model must reach. The unit's
conductance I/Vds falls with Vds faster than linearly, and a quadratic in Vds,
g0 (1 - Vds/V_a - (Vds/V_b)^2), fits it within 0.1% from 0 to 0.7 V at vdd. A straight
line of g0 against Vgs over vdd +- 20 mV then put Vth at -0.29 V, so g0 is now
K Vov / (1 + theta Vov) fitted over Vgs from vdd - 0.3 V to vdd + 20 mV, which gives
Vth 0.39 V and theta 1.0 /V at tt (signoff sim of the model bench). The Vds polynomial turns over at about 0.8 V, and the
first search for V_T started at I_0 times the ladder's resistance, 3.4 V, where the
polynomial is negative, and returned 3.4 V. The law now holds its current past the peak,
and the search stays below it.

Model bench noise run
---------------------
The first noise run stopped with "ac input not found", because ngspice's noise analysis
needs an AC value on its input source even when only the output noise is read. The held
output's source now has "ac 1".

Flow reports without per-corner figures
---------------------------------------
The stock flow's final report gives one setup slack over both corners, hold only as a path
listing, and an empty routing DRC report both when routing is clean and when it never ran.
None of them can feed the slack and violation rows. A step after the final report now
writes `worst_slack` of each corner and check to a report of its own, and the violation
count is read from the router's metrics file, so a missing report fails the flow bench.

Unconstrained slack read as a pass
----------------------------------
With nothing constrained, OpenROAD's `worst_slack` returns OpenSTA's infinity, printed as
about 1e39 ns, which a plain reader takes for a large positive slack. The flow's reader
refuses any slack beyond 1e6 ns, and its tests include the value as OpenSTA prints it.

Flow run time
-------------
The controller is about 470 instances, yet detailed routing took most of the flow's 6
minutes at 30% utilisation (runs of flow/run_flow.py). At 50% it took 128 s in place of
216 s and the whole flow about 5 minutes, with the same slack and no violations.

Loop bench phase test at 1 kHz
------------------------------
The first sentinel for unregulated codes also asked for the loop's phase at 1 kHz to lie
within 90 degrees of zero, as a check of negative feedback. At tt it flagged 58 of the 63
codes, because the phase there is already -90 to -163 degrees (the dominant pole at the
cascode gate sits below 1 kHz, and at code 63 a second pole follows it). The sign test was
dropped. A swapped feedback sign latches the amplifier at a rail, which the 40 dB gain test
and the 0 dB crossing test catch.

Positive-feedback fault never converged
---------------------------------------
The first planted fault for the loop bench swapped the amplifier's inputs. ngspice then
spent over eight minutes in gmin stepping at the trim search's operating points at tt
without finishing, which in a fault run is a time-out and not a catch. An unbiased
amplifier (its bias input on a net of its own) stalled the same way. The planted fault is
now a limiter bias ten times too weak, which converges in the normal time and leaves codes
32 to 63 unregulated at tt.

Two clocks a decision were too few for the search
-------------------------------------------------
The first cut of the faster calibration held every trial for one clock. The calibration
step bench showed the range check's trials landing 10 mV clear of calref within 0.19 us,
but the search's 0 to 32 step needs 0.85 us at tt and 1.05 us at ss_cold to settle to a
tenth of a tap, because Vref settles through the switch tree into its 2 pF. Range-check
trials now keep one clock of hold and search trials three, which still gives 46 clocks in
all.

Control vectors written with the wrong scale
--------------------------------------------
The calibration step bench first collected its five DC targets with ``compose`` after the
last ``op`` and wrote them with ``wrdata``, which wrote one row, because ``wrdata`` follows
the scale of the current plot and an ``op`` plot has one point. Each target is now its own
scalar, and ``wrdata`` writes the five of them as pairs on one row.

Cascode tie corners failed DRC
------------------------------
The first cascode drawing failed Cnt.b, because the contacts of the left substrate tie
overlapped those of the bottom tie at the corner. Starting the strip's contacts 0.6 um
inside the bars fixed that, and then M1.a and Act.b failed where the tie strip stopped
short of the bars and left a narrow overhang and a notch. The strip now runs the full
height, and the bars start 0.3 um left of its centre.

Amplifier dummies counted as devices in LVS
-------------------------------------------
The first amplifier drawing put dummies at the drain ends of its ABBA islands, with source
and drain on the signal net and the gate on the rail. LVS drops only dummies whose source,
drain and gate are all one net, so they showed as extra devices. A dummy now shares a
strip only with the rail, islands that end on a drain get separate one-finger dummies on
the rail 0.3 um away, and the folding sinks are two-finger units with their sources at the
ends, which also keeps dummy capacitance off the folding nodes.

Via arrays at the amplifier's MIM
---------------------------------
Via arrays larger than 3 by 3 need 0.29 um spacing (V1.b1, Vn.b1), which the first straps
to the compensation MIM did not have, and the out trunk on Metal3 did not cover the whole
Via3 array of its strap (V3.c1). The arrays are now spaced 0.3 um, and the trunk spans both
ends of each strap.

Amplifier offset bench at the wrong operating point
---------------------------------------------------
The offset bench closes the amplifier through a level shift that stands for the cascode's
gate-source voltage, first guessed at 0.9 V. The loop at tt gives the cascode gate 1.018 V
at 1 mA with X at 0.194 V, so the shift is now 0.82 V. The offset moved by less than
0.01 mV.

Coverage sweep too slow with the ladder extracted
-------------------------------------------------
With the trim ladder extracted, the coverage bench's 64-trim DC sweep at tt ran past 28
minutes on ngspice's sparse solver, against 10 minutes with the ladder as a schematic. The
ladder's extraction adds about 2,000 coupling capacitors and a floating island for each
rppd segment (tied to ground through 1e15 ohm), and each Newton iteration became several
times slower. KLU took the same sweep to 8 minutes with the same 30 spare taps, so every
fixture and the loop, start-up and absent decks now select it. The model bench's noise
deck leaves it out, because KLU breaks .noise.

Ladder bench timestep and run time
----------------------------------
The first tap-step bench stepped the trim every 3 us in a transient. Without a step limit a
third of the mismatch samples stopped with 'timestep too small' at a trim edge after the
long settled stretches, and with a 100 ns limit each sample took about 3 minutes on the
sparse solver. The taps are a DC property, so the bench is now a DC sweep of the trim,
about 8 seconds a sample.

Trim ladder's first drawing
---------------------------
The first drawing failed DRC where via centres were off the 5 nm grid, the substrate
strips' contacts overlapped the rail contacts, 5 by 5 via arrays lacked the wider array
spacing and tap contacts lacked Activ enclosure. Via centres are now snapped, strip
contacts stop short of the rails, via arrays are at most 3 by 3 and the margin is wider.
LVS then found 65 rppd against 64, because the Metal3 link that joins the two rows of the
bottom resistor stopped 0.2 um short of its upper via. The link now covers both vias.

HFCS gates hit the rating on the first edge
-------------------------------------------
With each driver resting low between phases, the first edge of a phase lifted a coupled
gate by the whole swing (0.89 vddh) while g and out fell by 0.5 to 0.8 V as the current
started, so the switches saw 3.75 to 3.95 V gate to source at ff_hot. The drivers now park
at vddh/2 (a 1 Mohm divider) once con and rst have both been low for about 50 ns, so the
first edge moves a gate by half the swing, and the worst is 2.88 V (block bench with an
ideal sink).

A shorted coupling capacitor reached el
---------------------------------------
The first cut restored the top and reset switches' gates to g, which gains about 0.2 V of
drive because the plates sag during reset. Read case by case for the single-fault table,
a shorted coupling capacitor then joined its driver to g through the 71 kohm restore
resistor, and g reaches el through the guard: about 1 to 2 uA at rest, far over 25 nA.
The reset switch's gate is now restored to the bottom plate, where C_A and the open bottom
switch keep a driver off el. Restoring the top switch to the top plate as well cost far
more than the 0.2 V estimated: on the stage's own bench at ss_cold with T_h = 32 ns it
dropped 99 mV at 1 mA against 17 mV, and the stage took 430 mV against the 400 mV allowed.
So the top switch is still restored to g, and its coupling capacitor shorted is a known
single-fault miss until the switch is widened or given a clamp that restores its gate.

Operating point with the HFCS plates floating
---------------------------------------------
Once the stage was in the analog top, the trim search's first operating point failed in
gmin stepping, true gmin stepping and source stepping alike. The capacitors' plates have
no DC path but through open switches. The fixtures now set rshunt, a resistor from every
node to ground. At 1 Tohm (4 pA at vddh) the operating point converged at tt, but at trim 0
at ss_cold it still failed and fell back to a transient operating point that had not
finished after 20 minutes. At 100 Gohm that case converged, but in the CI run the first
trial of mismatch sample 8 at ss_cold failed the same way, so the shunt is now 10 Gohm
(0.33 nA at vddh, 0.2 nA on out at 2 V), which converged there. The shunt moves V(out) on
the 2.00 kohm resistor by about 1.3 mV against 100 Gohm, a full-scale shift near 0.07%.
The shunt is gone. Each branch now carries two 1 Mohm bleeds (design review H1), one across
its capacitor and one from its bottom plate to the sink, and the stage's own bench gives
out its DC path through the sink's output resistance (27.7 Mohm) instead of rshunt. In
``signoff sim review/blocks.toml hfcs_switches --corner ss_cold --at th=32n`` (schematic)
the operating point converged after dynamic gmin stepping, and the stage took 352 mV, the
same figure as before the bleeds.

HFCS runs at the change-overs
-----------------------------
At each change-over out and X move on a time scale of tens of picoseconds, and the analog
top then took 10 to 20 ps steps for about 4 ns, about 19 time points a nanosecond over a
whole run and 30 ms a point, so a microsecond of switching costs about 10 minutes of one
core. The plan's estimate was 10 ms a point and a few tens of points a half-period. With
reltol 1e-3 the step grew across the quiet part of a half-period and the next change-over
stopped the run with 'timestep too small' (at 1e-3 and 3e-4, gear or trapezoidal, with
and without a smaller chgtol), so the HFCS decks keep reltol 1e-4 and use trapezoidal
integration, which takes about half the points of gear there. The CI runs are short for
this reason: one electrode state per stage run with 8 periods after 0.6 us, 1 us phases in
the whole circuit and 0.5 us bursts for the single-fault cases.

The HFCS stage slowed the calibration
-------------------------------------
With the stage on out, the calibration bench's search trial settled in 1.85 us at tt
against 0.88 us before, over the 1.5 us row. The bottom switch's gate was restored to out
through 95 kohm onto 4.2 pF of coupling and gate capacitance, a 0.4 us tail that out had
to charge through the 2.00 kohm resistor after every trim step. The gate is now restored
to the bottom plate, which the open switch keeps off out.

The HFCS stage taken out of the analog top
------------------------------------------
With the stage between el and out and the 10 Gohm shunt, a CI run still had four mismatch
samples of the linearity bench at ss_cold whose operating point failed into a transient
operating point, and one sample that calibrated to -32.9%. The shunt had also moved the
sink's full-scale error at tt from -0.91% to -0.97%. The stage is therefore out of
``joitrim_analog`` again, with its pins, and the fixtures are back to their form without
it. Its benches wait in ``review/hfcs.toml`` for a stage whose plates have a DC path that
does not reach el, or for an operating point that starts from a known state of the plates.

Sink step limit and the controller's new ports
----------------------------------------------
The sink and dip benches first ran with a 100 ns step limit, which gave the same figures as
20 ns at the three corners to within 0.004% of full scale. Once the controller had its hfcs
input and hfcs_run output, the CI run's sink at ss_cold stopped with 'timestep too small'
at 7.2 us in the power-up, at a code driver node. The limit is back at 20 ns in both
benches, as in the last CI run that passed.

The dip bench and the matrix node
---------------------------------
For the HFCS run the sink fixture's matrix switched the electrode onto a node m, which a
0 V source joined to out in direct mode. With that source the dip bench stopped with
'timestep too small' in the calibration, at 40.5 us with a 100 ns step limit ('trouble
with node vmode#branch') and at 33.5 us with 20 ns. The matrix is wired to out directly
again, as before, while the stage is out of the analog top.

Loop bench operating points
---------------------------
The loop bench ran 63 AC analyses a corner, and each one's operating point fell back to
gmin stepping, so the bench took 150 s at tt (450 s over the three corners, and as much
again for the planted limiter fault). The trim is fixed once the search is done, so a
nodeset taken there holds for every code (see "DC operating points need gmin stepping").
The bench is now a search run of `tb/loop.py` that writes the operating points at codes 12
and 48, and two gain runs that start codes 1 to 31 from the first and codes 32 to 63 from
the second. At tt and ff_hot every code converges directly, and at ss_cold 17 fall back, so
a corner takes about a minute, with the margin of a single gain run (69.576 degrees at tt
in both). From the point
at code 63 alone, 35 of the 63 codes still fell back at tt, and with the planted limiter
fault, whose upper codes lose regulation, every unregulated code fell back from the point
at code 12, so that fault took 13 core-minutes in CI. With the second point it took 4.3
core-minutes run alone and 7.4 in the CI run of "CI cost". Nodesets on top-level nodes stopped the run with 'out of memory', because KLU has no
diagonal element for a node that only sources touch, so the nodesets cover the nodes inside
subcircuits only.

Trim sweeps with blended bits
-----------------------------
A bench decoder whose bits moved linearly between whole trims let a DC sweep in quarter
steps continue from point to point on a mismatch sample (2 of 61 points fell back to gmin
stepping, against 16 of 16 in whole steps). At the nominal corners 9 of 33 points still
fell back, so the coverage sweep would have been no faster, and on the ladder bench the
taps read through the quarter steps differed from those of whole steps by up to 0.03%,
within the Newton tolerance, which would have moved the tap steps for no reason in the
design. It was not kept. The
trim search skips the first Newton run (noopiter) instead, which saves about 11% of a
linearity sample with the same figures.

Bias generator's first drawing
------------------------------
The first floorplan counted a net twice where it appeared on two strips of one island (the
source of xmn2, the drain of xmn10), which added empty tracks to the nMOS row. Each island's
nets are now counted once, and xmn2, xms3 and xmn10 are split into 5 um fingers, which took
the block from 9050 to 8456 um2. R1 as four 46.75 um segments then set the block's width,
and six segments brought it to 7751 um2. Every segment adds the kit's 70 ohm of end
resistance, so the drawn R1 is 0.73% above its schematic (0.44% with four), I_0 is about
0.7% lower and the calibrated trim moves up by about half a tap, which the trim range has
room for.

Level shifters' and code driver's first drawings
------------------------------------------------
The first rows failed DRC in five ways. The pMOS cells' implant boxes stood 0.24 um apart
(pSD.b), so one pSD rectangle now covers each row. Drain pads on 0.3 um strips, gate pads
and short tracks were under the minimum metal area (M1.d, M2.d, M3.d), so pads grow into
the gaps and every wire is at least 0.75 um long. Two Via2 overlapped where an hv nMOS and
an hv pMOS drain of one net stand 0.05 um apart (V2.a), and such terminals now share one
riser. The vss tie ran out to the edge of the thick oxide (TGO.a) and now stops 0.27 um
inside it. In level_up the weak pMOS's gate riser came within 0.18 um of the vddh stack.
LVS found two faults that DRC did not: level_down's output was left open, because the
router took only the nets named to it, and level_up's MIM top plates were open, because
their TopMetal1 tab was drawn on the wrong side of the plate. The kit's lv pMOS cell draws
its strips and gate twice, so the shared terminal reader keeps each one once.

Trim search in three operating points
-------------------------------------
The benches' trim search stepped through the SAR's six trials, and each trial's operating
point fell back to gmin stepping, so the search took two thirds of a linearity sample. The
SAR keeps the largest trim whose full-scale current is at most 1.000 mA, and the current
rises by the ladder's ratio a tap (the trim_sweep and tap_step rows show it rising at every
tap), so the search now predicts that trim from the first trial's current and confirms it
with the trim and the next one, three operating points in most samples. On four mismatch
samples at ss_cold and at ff_hot, and at the three corners of the compliance bench, it
found the same trims as the SAR's six trials, with the same figures.

Comparator's first drawing
--------------------------
LVS first found the latch nMOS drains joined only to each other by a bar below the row and
not to outp and outn, so each now leaves on a track beside its reset drain. DRC wanted
0.62 um of NWell round the n+ ties under thick oxide (NW.e1), and where two tie strips
overlapped their contacts merged into bars (CntB), so the well is wider and the contacts
stay clear of the overlap. The extracted comparator then showed offset from its wiring
alone. With the tracks in the order first drawn, calref coupled 1.2 fF to the tail against
0.3 fF for sense, and clkb 1.05 fF to outn against 0.48 fF to outp. Removing only the clkb
couplings moved the offset by about 5 mV. Each differential pair's tracks are now mirrored
in extent and have the same neighbours, with vddh shields and a second clkb track among
them. The p strips also sat next to the rail dummies and had 0.7 fF more than q, which made
the tt mean about -6 mV and the worst sample -9.25 mV, so a dummy in the middle of the pair
now balances them (8.19 against 8.24 fF). The worst sample is now -6.04 mV at ff_hot.

Comparator offset bench
-----------------------
At reltol 1e-4 about one run in thirty stopped with 'timestep too small' at clkb when cmp
flipped late in a decision, so the bench runs at reltol 1e-5 with trtol 10 (trtol 20 also
stopped once). A decision started straight from the operating point, with the tail at 1.80
V, reads differently from one after a decision and 500 ns of reset, with the tail at 2.16
V, so every decision follows a real one. Two decisions a transient in a bisection cost
about 4.4 s a sample, so the bench is one clocked transient that stops after each decision
to set the next input, about 15 decisions a sample and 3.8 core-minutes for the 90 runs.

Linearity sweep's first operating point at code 0
-------------------------------------------------
With every block extracted, the first CI run lost one linearity sample (tt, sample 14):
the code sweep's first operating point, at code 0 with out held at 1.0 V, failed gmin
stepping, source stepping and the transient operating point ('trouble with node calref'),
with or without the first Newton run. The sweep now runs down from code 63, whose operating
point is near the search's accepted trial, and continues to code 0 without falling back.
That sample then passed, and on a sample that had passed before (ss_cold, sample 7) the 64
currents of the two sweeps agree within 1e-8 and give the same DNL and INL.

CI cost
-------
The CI run of 69daa12 took 144 CPU-minutes in 31 minutes on one machine and 66 to 77
minutes on others, and five more blocks were to be extracted in every bench. A clean-clone
run of `.ci/run` at 33d791b, with all nine blocks extracted, took 148 CPU-minutes in 26.2
minutes on 8 cores. `make run-cost` reads each run's first and last file in the run folders
and gives the core time of every bench, check and fault, and `doc/ci_cost.md` keeps that
table for this run. The linearity samples take 37 core-minutes, the sink 18, the coverage
sweep 11.5 and the ladder's tap sweep 10. In all but the sink most operating points fall
back to gmin stepping when the trim changes, which the trim search, the loop bench's
nodesets and the downward code sweep (notes above) avoid where the trim stays put. The five
faults of `signoff/joitrim.toml` take 28 core-minutes, because each reruns its row at every
corner. The core times are taken with eight runs sharing the machine and are about a third
higher than the same runs alone.

Planted faults' builds at the same time
---------------------------------------
A clean-clone CI run lost the replica_doubled fault because its build failed: the kit's
PCell library writes each of its modules to one fixed file in the temporary folder when it
loads and removes it afterwards, and the sign-off built that fault's layout while two other
faults rebuilt the bias generator's, so one drawing removed the other's file. The drawing
step (`layout/kit_pcells.py`) now takes a lock in the temporary folder, so the kit's PCells
run one drawing at a time. Nine block builds started three at a time then all ran through.
