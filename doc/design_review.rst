Design review
=============

Three reviews of the block's architecture looked for failing cases before any circuit was simulated. The first, "Design review of the plan", had nine findings, and the architecture carries a fix for each. The second added four cases, which are entered here where they hold. The third, "Review of the changes", had five findings on the changed architecture. Two more reviews followed the block's first netlist. "Review of the as-built block" read the generated cells and ran decks on them, and "Review of the large-signal change" read the architecture's new section on the block in motion. Each had five findings. The tables follow each finding to its fix and to the test or run that shows it. "Exists" says whether that test or run is in the project now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - A deck cannot insert a loop probe inside the extracted cell, so with the divider top joined to vout inside the block the main loop cannot be broken and the phase margin cannot be measured.
     - blocking
     - The block has a fifth port, sense, that carries only the top of R_F1. Benches join sense to vout at the load and place the probe between them. The divider cell ``ldo_divider`` has sense as its own port.
     - The loop bench prints six phase margins on the extracted view, and the R_CC shorted fault must fail the phase margin row.
     - on the schematic (build:layout_top). benches/loop.sp breaks the loop at sense and prints pm_deg at six load conditions at every corner and both supplies, doc/loop.md gives the figures. The R_CC shorted fault waits for a phase margin row that is met (build:fault_rcc_shorted).
   * - 2
     - At IL = 0, 125 C and VIN = 3.0 V the fast pass device leaks far more than the 3.9 uA divider current at a gate 0.5 V below vin, so vout rises toward vin.
     - high
     - The highest pass-gate voltage comes from a pass device sweep at ff and fs, 125 C. The second stage pull-up is sized to reach it, and a longer pass device is considered.
     - ``bin/ldo-sizer pass`` sweeps one pass device finger at ff and fs, 125 C, VSD 0.2 and 1.2 V, and finds that the pass gate must reach VIN - 0.335 V (fs, 125 C, VSD 1.2 V), as doc/sizing.md records. Tests pass-3.3 and pass-4.2 check the corner it picks and the VSG against the committed netlist. The dc bench prints vin minus the pass-gate voltage at IL = 0 at every corner. In the signoff run of doc/block.md it is 0.320 V at fs, 125 C and 0.362 V at ff, 125 C, VIN 3.0 V, where vout stays at 1.7993 V and iq at 21.2 and 20.8 uA. The sizer refuses a looser target (size-2.1 and size-5.4).
     - yes, on the schematic
   * - 3
     - Fixed 0.5 V biases for the TREC devices leave MO1 leaking at sf, 125 C and MU1 dead at sf, -40 C.
     - high
     - V_P and V_N come from diode-connected replicas of MU1 and MO1 shifted 100 to 150 mV toward cut-off, so each rests near 50 nA at every corner.
     - load_step with and without C_D2 at tt, 27 C and sf, -40 C, and the MO1 and MU3 currents printed by the dc bench at 125 C.
     - yes, on the schematic (build:layout_trec). ``tclsh benches/probes/trec_variants.tcl`` runs the load step bench with and without C_D2 at tt, 27 C and sf, -40 C, VIN 2.0 and 3.0 V. Without C_D2 the undershoot is 2.46 to 2.65 V, with it 0.22 to 0.63 V, so the undershoot path works cold, although the row is not met (doc/transient.md). The dc bench prints MO1, MU1 and MU1R at every corner. In the signoff run of doc/block.md MO1 rests at 0.068 to 0.111 uA (0.105 uA at sf, 125 C) and MU1 at 0.048 to 0.073 uA, so the replica biases hold each near the planned 50 nA. MU3 carries MU1's excess over MU1R, which the bench does not print.
   * - 4
     - After a long 20 mA load is released, C_D1 holds MO1 on for the gigaohm time constant of its gate, and tens of microamps flow from vin long after the edge. The dc bench cannot see this.
     - high
     - Every quasi-floating gate returns within 10 us, and the load_step bench measures the vin current 30 to 40 us after a release, judged by the binding row iq_after_release.
     - The iq_after_release row at every corner.
     - yes, on the schematic (ldo:spec:iq_after_release until the block is extracted). benches/load_step.sp prints iq_release_ua at every corner and both supplies, 12.0 to 25.8 uA, under the 30 uA limit (doc/transient.md).
   * - 5
     - A separate output pole 1/(R3 C3) in the equation model counts the output node twice, since C_CB already splits it, and shows a margin near zero where the paper reports at least 53 degrees.
     - high
     - GBW and phase margin come from a nodal solution of the small-signal network, cut at sense. Equations 3 to 7 stay as printed terms.
     - Tests model-1.1 to model-1.3 hold a two-stage Miller amplifier to a hand calculation of GBW, gm2/C2 and the margin, and model-7.1 holds the first-cut network to a Tian probe in ngspice on the same netlist. doc/model.md describes the network. ``bin/ldo-sizer verify`` sets the model beside the loop bench's probe at tt, 27 C, as doc/loop.md records.
     - yes, with three conditions missed (miss:model_vs_probe)
   * - 6
     - With 0.35 um divider units and a small input pair, mismatch alone gives a sigma of vout near 20 mV, so 30 samples all pass the 36 mV window only rarely.
     - high
     - The divider uses res_xhigh_po units with the 1.41 um body, 135.36 um long, as drawn in ``ldo_divider``. The input pair is sized for area as well as gm/ID, and the sizer refuses an estimate above 9 mV.
     - The vout_low_mc and vout_high_mc rows, and a sizer test of the divider estimate against a 100-seed ngspice run.
     - the test and the rows on the schematic (ldo:spec:vout_low_mc and vout_high_mc until the block is extracted). Test size-7.1 holds the sizer's 2.47 mV for the divider to 100 mismatch samples of the divider alone, which give 2.42 mV, and the sizer estimates 4.86 mV for the block. The 60 samples of doc/block.md span 1.7877 to 1.8106 V.
   * - 7
     - The first CI plan ran over the 60 minute limit on two cores.
     - high
     - Benches share conditions, the supply rejection comes from the loop bench, a load step run is held to 15 s and stretch rows run at three corners in CI.
     - doc/runtime.md records the check times of the first extracted cell under two cores.
     - in part (``ldo_pass`` only)
   * - 8
     - gm/ID is not single-valued, so a lookup can land on the leakage branch below the peak with a current six decades off.
     - medium
     - The table reader keeps only the branch above the peak, refuses requests above 95% of it, and sizes weak-inversion devices by ID/W.
     - tcltest cases gmid-1.1 (15 S/A gives 0.86 V and 1.6 uA/um), gmid-2.1 (18.3 S/A refused), gmid-3.1 to gmid-3.3 (the plateau refused and served by ID/W), gmid-4.1 (just past and just inside 95%), and gmid-7.2 to gmid-7.8 (garbled, short and incomplete tables). doc/sizing.md describes the rule.
     - yes
   * - 9
     - The load regulation limit equals 0.1 ohm, so a few squares of output metal between the divider tap and the load use it up.
     - medium
     - The divider sees vout through its own sense port, the vout pin sits at the middle of its strap, and the cells are extracted with R and C.
     - The dc bench on the R and C extracted view, with sense joined at the load and with 0.5 ohm added between the vout pin and the load.
     - on the schematic only (build:layout_top). The dc bench joins sense to vout at the load, and the load_regulation row holds at most 0.0005 mV/mA over the corners on the schematic. The run with 0.5 ohm added needs the extracted block.

Second review
-------------

All four cases hold against the architecture. Case 4 was shown by a probe simulation of the pseudo-resistor, and cases 1 to 3 by reasoning from the architecture, since none of the parts they concern is built yet. Each rule below is written into the part's description here, and each case stands in signoff/pending as a ``miss:`` row until its bench exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 23 10

   * - No.
     - Case
     - Rule for the part
     - Test or run
     - Exists
   * - 1
     - A fast rise of vin with MU1's gate tied to vout through C_D2 raises MU1's VSG by most of the step, so the undershoot path turns on and drives vout up toward vin.
     - The undershoot path must not respond to vin. MU1's current is compared with that of a copy whose coupling capacitor goes to vss, so a vin step cancels.
     - benches/line_step.sp raises vin from 2.0 to 3.0 V in 1 us at IL = 0 and 20 mA and prints the overshoot judged by line_step_overshoot, and benches/probes/trec_variants.tcl runs it without MU1R at tt, 27 C.
     - the bench, yes. The case is not fixed: vout follows vin to 3.0 V on the rise at IL = 0 at every corner, because the pass gate does not follow vin. Without MU1R vout stays up to 347 mV high into the fall at IL = 0, against 184 mV, since MU1's current from the step is no longer cancelled (miss:review2_vin_step, doc/transient.md)
   * - 2
     - After a 2 us load pulse, C_D1 has pulled MO1's gate about 1 V below V_N, and the gate has not recovered by the release, so the overshoot path is off when it is needed.
     - MO1's gate must not fall appreciably below V_N, for instance by a follower clamp.
     - The load_step bench adds a release 2 us after reaching 20 mA and prints overshoot_mv for it, judged by the overshoot row.
     - the bench, yes. The case is not fixed: both releases carry vout to vin at every corner, and removing the clamp changes no figure by more than 2 mV (miss:review2_short_pulse, doc/transient.md)
   * - 3
     - The probe at sense breaks only the divider path. An unstable inner loop through C_CB or C_D2 puts right-half-plane poles in the return ratio, and a margin above 45 degrees then proves nothing. The only binding transient runs at C_L = 100 pF.
     - The model counts the right-half-plane zeros of det Y(s) with the cut open and closed and marks a condition with any as unstable, whatever its margin. The loop bench also applies a small load-current pulse in a transient at each of its six conditions and prints pm_deg as 0 where the ringing does not decay.
     - Tests model-3.1 to model-3.5 count known unstable and stable networks, and model-7.2 compares the count with ngspice's poles. The loop bench at every corner, whose ring-down tests loop-2.1 to loop-3.1 hold to networks of known damping.
     - yes, on the schematic. The ring-down reads no decay at IL = 1 mA, C_L = 100 pF at every corner, where the probe reads over 100 degrees (ldo:spec:phase_margin)
   * - 4
     - Two diode-connected pfet_g5v0d10v5 in series cannot give the 10 us return time with 0.8 pF, which needs at most 12.5 MOhm.
     - Each R_QFG is a res_xhigh_po resistor of about 6 MOhm, and the time constant of every quasi-floating gate stays between 3 us, so that a 1 us edge still couples more than 85%, and 10 us at every corner.
     - ``tclsh benches/probes/pseudo_resistor.tcl`` gave 2.0 GOhm at fs, 125 C and 4.7 TOhm at tt, 27 C for W = 0.42 um, L = 0.5 um, and more for L = 4 um, time constants of 1.6 ms to 4 s. The sizer sizes each R_QFG in res_xhigh_po for the middle of the window, 905 um and 6.64 MOhm, which gives 5.68 to 5.73 us at tt, 27 C and 3.41 to 8.78 us over both res corners and both temperature ends with the coefficients applied by hand, and it refuses a time constant just outside 3 or 10 us at each of them (size-3.2 to size-3.9). The load_step bench measures the time constant.
     - the probe, the sizer's window and the bench. benches/load_step.sp reads MO1's gate returning in 4.3 to 17.9 us over the corners, above 10 us at 8 runs at VIN 3.0 V where the pass gate is still rising after the release (miss:review2_pseudo_resistor)

Review of the changes
---------------------

Each finding was checked against the kit before the architecture changed. None of the parts they concern is built yet except the tool's own ngspice runner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 23 10

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - 1
     - A pulse of 1% of the load is nothing at IL = 0, and an unstable equilibrium started at the operating point takes longer than the transient to show. A measure that finds no crossing voids every figure of the deck at that corner.
     - The loop bench pulses the load by a fixed 10 uA at IL = 0, and a measure that finds no crossing prints pm_deg = 0 with the reason.
     - A test deck with an unstable inner loop at IL = 0 that must print 0.
     - yes. The loop bench pulses 10 uA at IL = 0, prints the reason and a margin of 0 where no crossing is found, and test loop-2.5 holds an undamped inner loop, also at IL = 0, to 0.
   * - 2
     - The 0.35 um resistor body is 0.271 um wide in the kit model, so the planned R_QFG gives 12.6 us at the high res and cap corner, and ngspice drops the resistor's temperature coefficients at every corner.
     - The QFG time constant at tt, 27 C is held to 5.0 to 6.5 us, about 6 MOhm. The sizer applies the model card's coefficients by hand, and a characterisation run scales the resistors at -40 and 125 C.
     - Sizer tests of the window at both res corners and both temperature ends.
     - in part: tests/size.test refuses a time constant just outside 3 and 10 us at each res corner and each temperature end (size-3.2 to size-3.9) and matches the hand coefficients with a plain ngspice resistor at -40 and 125 C (size-1.1). The committed sizes hold the sizer's R_QFG, 5.68 to 5.73 us at tt, 27 C. The characterisation run with scaled lengths is not made (build:resistor_temperature)
   * - 3
     - Under a layout fault signoff probes only nets labelled in the top cell, so a bench that reads the pass gate or MO1's gate loses its run and the fault is never caught.
     - Every inner net that a bench reads is labelled on metal in the top cell.
     - The pass device W halved and C_D2 removed faults, which must fail their rows and not crash.
     - the W halved fault on the schematic, caught by the dropout row at 1.7569 V, sf, 125 C (build:layout_top, build:fault_cd2_removed). The dc, load step and line step benches read the pass gate and MO1's gate, which doc/layout.md lists as nets that the top cell must label.
   * - 4
     - The CI estimate came to about 65 minutes, with 7.7 s of model loading in each of 310 runs.
     - Decks read the corner's model files as ``.include`` lines, each bench holds its analysis to a share, and doc/runtime.md records the seconds after each bench.
     - The tool's own runs go through ldosizer::ngspice, whose times are in doc/runtime.md. The benches and the CI time under ``taskset -c 0,1`` follow with them.
     - the tool's runs only (build:bench_dc, build:bench_load_step)
   * - 5
     - A 1 V vin step gives MU1 and MU1R about 50 uA each, and the mismatch of a 3/0.5 um pair leaves a residual that MU3 doubles against the pass gate.
     - MU1 and MU1R are 12/2 um in common centroid, and the binding row line_step_overshoot_mc takes 10 samples in CI.
     - The line_step_overshoot_mc row.
     - the row, on the schematic. It runs 10 samples and fails at 1206.5 mV, as the corners without mismatch do (ldo:spec:line_step_overshoot_mc/schematic, build:layout_trec)

Review of the as-built block
----------------------------

The findings were made on the cells of the dc bench's block, before the compensation of doc/loop.md, with C_CB into s5. The figures under "Exists" are those of the block as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - At IL = 1 mA, C_L = 100 pF a 10 uA load pulse starts an oscillation at 2.6 MHz that does not decay, while the Tian probe reads 111.7 degrees, because the loop through C_CB and the current buffer stays closed when the probe cuts sense. The pulse probe that approved the compensation had no load capacitor.
     - blocking
     - The loop bench pulses each condition with its own C_L and prints the lower of the probe's margin and the ring-down's. The compensation is tuned with that check in hand.
     - The loop bench at every corner, a ringing check case with an inner loop that is unstable only with C_L, and the load pulse probe at C_L of 0 and 100 pF.
     - yes, on the schematic. C_CB now goes into d1, and the loop bench's ring-down decays at every condition and corner, but the least margin is 30.3 degrees (ldo:spec:phase_margin/schematic). Test loop-3.1 holds an inner loop whose low margin shows only with C_L. ``tclsh benches/probes/load_pulses.tcl`` on commit 2839f25 lists one of 128 pulses still ringing, by 0.13 mV at sf, 125 C, VIN 2.0 V, IL 10 uA, C_L 100 pF (miss:load_pulse_ringing, doc/block.md)
   * - 2
     - A step of 0 to 20 mA in 1 us at C_L = 100 pF undershoots by 470 to 700 mV, because the pass gate needs 25 to 60 uA within about 100 ns and MU3 injects into a gate that the second stage holds through C_M.
     - blocking
     - A gate slew of at least 5 V/us, detectors sized from a gate charge budget, and the injection node chosen with the load step bench (architecture, Large-signal response).
     - The undershoot row at every corner, with the options' figures in doc/transient.md.
     - the bench, yes. The row is not met, 862.7 mV at ss, 125 C, VIN 2.0 V (ldo:spec:undershoot/schematic, doc/transient.md). Step 10 of the sizer prints the budget: 17.4 pC of gate charge, 317 uA over the 54.8 ns to the limit, and a gate slew of 0.127 V/us down from MU3. No option is built yet
   * - 3
     - A release from 20 mA in 1 us carries vout to vin, because the pass gate rises at 0.2 V/us and MO1 follows the gate.
     - blocking
     - The same slew target, and an overshoot detector coupled to vout.
     - The overshoot row at every corner.
     - the bench, yes. The row is not met, vout reaches vin after every release (ldo:spec:overshoot/schematic, doc/transient.md). Step 10 prints a gate slew of 0.135 V/us up. MO1 coupled to vout instead of the gate, tried by hand, still let the first release reach vin
   * - 4
     - A vin step from 2.0 to 3.0 V in 1 us carries vout to vin at IL = 0, and the step back drops it far below 1.8 V, because the pass gate is held by its capacitance to ground while the pass device's source moves.
     - blocking
     - C_FF from vin to the pass gate, sized with the line step bench.
     - The line step rows at every corner, and the line step bench without MU1R.
     - the bench, yes. The rows are not met, 1200.3 mV on the rise and 1472.5 mV on the fall (ldo:spec:line_step_overshoot/schematic, ldo:spec:line_step_undershoot/schematic, doc/transient.md)
   * - 5
     - At 125 C with the temperature coefficient of res_xhigh_po applied by hand, VIN 3.0 V, the block draws about 30 uA at every process corner and more with low resistors, while the corners show 27 C resistors.
     - high
     - R_B and the replica shift resistors become res_high_po, which ngspice simulates at temperature. The sizer adds the divider's hidden rise and holds iq at 125 C to 27 uA.
     - The iq row at every corner, and the dc bench with scaled res_xhigh_po lengths at 125 C, including the low resistor corner.
     - yes, on the schematic. Before the change, the dc bench on a copy of cells/ with every res_xhigh_po length multiplied by 0.78, on commit 2839f25 at 125 C and VIN 3.0 V, drew 29.4 to 30.8 uA over the five processes and 38.4 uA at tt with low resistors and capacitors. R_B and the shift resistors are now res_high_po, the sizer estimates 22.0 uA at ss, 125 C, VIN 3.0 V and refuses more than 27 uA (tests size-11.1 to size-11.9), the iq row reads at most 21.2 uA over the corners, and ``make temperature`` on commit b05a026 reads at most 27.45 uA over 60 runs, at ss, 125 C with low resistors and capacitors, VIN 3.0 V (doc/temperature.md)

Review of the large-signal change
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - On a release the first stage gives at most twice its resting current, since its source node follows the higher input, and the current of C_CC reaches v1 through M6, so the gate slews at I/(C_M + C_CC). 5 V/us from the first stage would put iq over 30 uA.
     - blocks a binding row
     - The slew current comes from the detectors. The first stage stays class A and may take the two-follower form where the bench shows that it helps the release.
     - Step 10's slew figure against a hand calculation and a transient of the gate node, and the overshoot row at every corner.
     - the overshoot row, on the schematic, not met (ldo:spec:overshoot/schematic). Step 10 prints the slew I/(C_M + C_CC) in both directions, 0.127 and 0.135 V/us, and the 97.4 uA that 5 V/us needs, held to a hand calculation and a transient of the gate node (tests size-12.1 and size-12.3). It does not yet refuse
   * - 2
     - An inner loop with a damping ratio of 0.1, about 11 degrees, rings down to half within about one period, so a test of halving within a few periods passes it.
     - risks a binding row
     - pm_deg is the lower of the probe's margin and the margin of a second-order loop with the damping measured from two successive peaks of the same sign.
     - The loop bench's ringing test on networks of known damping, one near 0.1, and the phase margin row at every corner.
     - yes. Tests loop-2.1 to loop-2.5 hold the ring-down margin to networks of known damping, the lightest at 0.1, and the phase margin row runs at every corner on the schematic (doc/loop.md)
   * - 3
     - A detector resting at 50 nA gains less from a 150 mV swing at 125 C than at 27 C, 1.14 uA against 3.1 uA, so a 1:8 mirror into v1 gives 9.1 uA where 14.6 uA is needed with C_M = 3.24 pF.
     - risks a binding row
     - Detectors are sized at 125 C and the slow corner, with C_M + C_CC near 2 pF or a larger resting current or swing.
     - Step 10's detector figure at 125 C against an operating point, and the undershoot and overshoot rows at 125 C.
     - the rows, on the schematic, not met, the undershoot worst at 125 C (ldo:spec:undershoot/schematic). Step 10 finds MU1 at 1.42 uA and MO1 at 1.04 uA at a 150 mV swing at ss, 125 C, within 2% of an operating point of the detectors alone (test size-12.2). The detectors are not resized yet
   * - 4
     - With detectors into v1 through 1:8, the residual of MU1 against MU1R on a 1 V/us vin step has a sigma of 0.5 to 0.63 uA before the mirror, and 4 to 5 uA after it, over the 1.4 uA that the first stage sinks.
     - risks a binding row
     - Step 10 computes three sigma of the residual at the mirror output on a line step and holds it under the first stage's sink current.
     - line_step_overshoot_mc, and step 10's residual figure against a mismatch run of the pair.
     - the row, on the schematic, over 10 samples, not met at 1206.5 mV since no sample keeps vout from vin (ldo:spec:line_step_overshoot_mc/schematic). Step 10 is not built
   * - 5
     - With C_FF and MO1 still coupled to the pass gate, a rising vin step lifts the gate and, through C_D1, MO1's gate about 0.7 V over its threshold, and MO1 discharges vout.
     - risks a binding row
     - MO1 coupled to the pass gate is not combined with C_FF. With C_FF every overshoot device is coupled to vout.
     - line_step_undershoot at every corner.
     - the row runs at every corner on the schematic. The line step bench prints the undershoot of the rise as well as of the fall, so a rise that pulls vout down is judged. The block has no C_FF yet, and a rise pulls vout down by up to 60 mV at IL = 0 and 92 mV at 20 mA, at 125 C (doc/transient.md)

