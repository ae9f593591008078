=============================
TherapyBoost design review
=============================

1. Plan review
==============

The plan was reviewed before any circuit existed. Each finding below was
worked through as a concrete failing case at its worst corner, and the plan
was fixed before design work started. No limit was eased. The last column
names the run that covers the finding. Results of those runs are in
``doc/review_runs.rst``.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - R1
     - Sink cascode with its body at vss, elec at 5.5 V: impact ionisation
       adds 3 to 13% of the drain current as bulk current, so the sink
       current rises past the 2% flatness limit.
     - serious
     - Cascode and its bias replica in their own p-well over deep n-well,
       body on source, so that current returns through the mirror.
     - ``make r1``: I(elec) and cascode body current at 0.8, 3, 4, 5 and
       5.5 V, every corner.
   * - R2
     - A single-layer 500 pF rail capacitor holds 5.85 to 6.6 V, past the
       kit's 0 to 5.0 V MIM model range, and stage 4 flying capacitors hold
       about 4.9 to 5.3 V.
     - serious
     - Rail capacitor as cap_mim_m3_2 in series over cap_mim_m3_1 with a
       mid-plate bleeder. Divider upper MIM as two in series. Stage 4
       excursion stated in the datasheet.
     - ``make r2``: largest voltage across every MIM in reg and startup.
   * - R3
     - At ff and 100 uA the divider's own substrate capacitance delays fb by
       55 to 330 ns, and ripple reaches 0.46 to 0.64 V against 0.40 V.
     - serious
     - A 1:4 MIM divider in parallel with the string keeps the fb lag under
       20 ns. The lag is a line of the ripple budget.
     - ``make r3``: 1.5 V/us ramp through 6.0 V, delay to cmp at ss and ff.
   * - R4
     - Re-enable at ff after 20 us low: the rail is still near 6 V, and a
       comparator that reads "pump" until biased lets the pump run open loop
       to 7.5 to 9.2 V.
     - serious
     - bias_ok from tb_bias. tb_ctrl releases the pump two clocks after en
       and bias_ok. The comparator reads "stop" while unbiased.
     - ``make r4``: re-enable at ff and ss, highest rail over 300 us.
   * - R5
     - A retest of a charged rail passes a weak pump. With no trip, done
       never rises and a tester waits forever.
     - serious
     - done at the first trip or at 255. pass only for a trip below 255. A
       first sample reading "stop" ends the test with FAIL.
     - Logic bench (bench ``logic``): r5_no_trip, r5_trip_at_cycle_100,
       table_rail_charged and r5_retest_charged_model. The model retest
       50 us after a test (r5_retest_model) is a listed miss, see
       doc/review_runs.rst section 2.10.
   * - R6
     - About 25 whole-macro transients at 5 to 10 CPU seconds a simulated
       microsecond do not fit 30 minutes of CI.
     - serious
     - reg and pulse start from a preset state near regulation. The
       sequencer is clock-gated while test is low, which saves power but
       no simulation time (doc/failures/ctrl-simulation-time.rst). The
       benches carry measured ``minutes``.
     - ``make r6``: one reg run at 0 uA at ss, timed. CI wall time recorded.
   * - R7
     - A stim that rises with en or before it draws current from a rail that
       is still starting, and the pulse loses charge with nothing to show it.
     - moderate
     - ready is a port. The sink is armed only by a stim rising edge while
       ready is high.
     - ``make r7``: pulse variants at ss and ff.
   * - R8
     - A 10 MOhm bench shunt on istim loses 0.5 to 1% of the stimulus
       current.
     - moderate
     - The bench source has 100 MOhm. The 0.1% it costs is a line of the
       charge budget.
     - ``make r8``: istim pin voltage and shunt current in pulse at ss and
       ff.
   * - R9
     - Flying nodes swing past their wells by the transfer drop for a few
       nanoseconds. In silicon the drain junctions inject into the deep
       n-well and substrate, which BSIM does not show.
     - moderate
     - Dynamic bulk on every switch.
     - ``make r9``: peak drain-bulk forward bias in a burst at tt and ff.

2. Second review
================

A second reading of the plan and the specification found the case below.
It was worked through on the plan's own sequences and not simulated, since
the sequencer is not built yet.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - R10
     - The plan counts test cycles from the release of reset, which waits
       for bias_ok. A part whose bias takes 18 us to start and whose pump
       then trips after 80 cycles should read 255 with pass low (about 260
       cycles from enable). It reads 80 with pass high. With a dead bias the
       logic stays in reset, done never rises and the tester hangs.
     - serious
     - The sequencer's counter is released by the synchronised en alone,
       so it counts and saturates without bias_ok. A comparator trip is
       accepted only after bias_ok and the two-clock release.
     - Logic bench: table_late_bias_trip80, table_late_bias_trip30,
       table_dead_bias_direct and table_dead_bias_model.

3. Review of the changed plan
=============================

Two changes to the plan were reviewed in the same way before design work on
them went on: the production-test count from enable (R10) and the graded
MIM ladder of the divider. The review had the specification, the plan, the
two changes and the RTL of tb_ctrl, and worked its cases by hand with no
simulation. Its findings are below. The cases that it worked and found to
hold were the DC ratio and MIM voltages of the ladder, the rail decay with en
low, a dead bias, the 1 mA load, en rising and falling, en falling during a
pulse, a stim already high when ready rises, metastability of bias_ok and of
the arming flop, and the start-up time.

.. list-table:: Findings of the review of the changed plan
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - C1
     - bias_ok rises 20 ns before a clock edge. The comparator, biased only
       from that moment, still shows its unbiased "stop" when trip_sync
       samples it, so ready is set two clocks after release with the rail
       near vdd, and a stim then draws a pulse from an uncharged rail.
     - serious
     - Fixed in tb_ctrl. ready (and later the sequencer's trip) accepts cmp
       only from a release stage two clocks after the pump's own release,
       so the first trusted sample is at least 200 ns after bias_ok.
     - startup and pulse print the time of ready. Logic bench cases
       c1_stop_leaves_0ns, 50ns and 150ns.
   * - C2
     - The ladder was graded for 0.39 pF of string capacitance a unit,
       while the failure note quoted 0.67 pF (an arithmetic slip, since
       corrected to 0.40 pF). Graded for the wrong load,
       the ladder lags by hundreds of nanoseconds, and at ff the first trip
       from start-up overshoots past 6.6 V.
     - serious
     - The 0.39 pF is what the kit's res_high_po model puts on each unit,
       and front_step measures a lead of 3 to 5 ns at every corner on the
       schematic. The layout's own tap capacitance will differ, so the
       ladder is graded again from extraction when the divider is drawn.
       startup now prints the rail peak after the first trip. The drawn
       divider's ladder was graded from its extracted tap loads.
     - ``make r3`` (extracted divider), startup peak_v.
   * - C3
     - The ripple budget leaves out packet quantisation. At ff and 100 uA a
       trip in the high clock phase lets up to two more packets through,
       and the ripple reaches about 0.33 to 0.37 V.
     - moderate
     - None needed while reg shows the real figure at every corner. The
       budget of the datasheet counts three packets.
     - reg ripple at ff.
   * - C4
     - test is asynchronous. Raised while en is high, it starts a count from
       that moment, and lowered during the shift-out it freezes sout.
     - moderate
     - Sequencer rule: test is synchronised and captured once at release,
       and is read only while en is low.
     - Logic bench: the four c4 cases.
   * - C5
     - A retest soon after en falls finds the rail between 5.6 and 6.2 V
       (time constant 1.5 ms), so the count measures the ripple phase, not
       the pump.
     - moderate
     - Sequencer rule: en must be low for at least 7.5 ms before a test.
     - Logic bench and the model bench's retest (retest_pass), both of
       which show the short count.
   * - C6
     - The expected count of 60 to 100 cycles does not fit the plan's own
       start-up numbers, which give about 30 to 130, and an 18 us bias
       followed by a fast pump still passes at 207 to 246 cycles.
     - minor
     - Expected window restated as 30 to 130 cycles. A slow bias is screened
       by the tester's own count limit.
     - Logic bench (table_healthy_model) and the count printed by startup.
   * - C7
     - The shift-out boundary is not defined, so a tester can read the word
       one bit late.
     - minor
     - Sequencer rule: the MSB is on sout at the first rising edge after
       done, sout is low before done and holds the LSB after it.
     - Logic bench: c7_shift_framing.
   * - C8
     - cmp goes straight into the latch gate, which can go metastable when
       cmp changes within its setup window, and give one runt clock pulse.
     - minor
     - None. A runt gives one partial transfer, which the pump tolerates.
       The datasheet does not claim that no pulse is ever cut short.
     - Not simulated.
   * - C9
     - The plan gives 0.5 mA at ss as the edge of regulation. With its own
       Voc and Rout budgets it is 0.26 mA.
     - minor
     - The datasheet uses the measured figure.
     - None.

4. Review at the first landing
==============================

The landed schematic design was read as netlists and benches, its rows were
rerun, and cases that the benches did not hold were simulated on a copy. The
changed plan was then read once more by a reviewer who had no part in it.
The findings and the runs that now cover them are below. No limit was eased,
and main_typical was made stricter.

.. list-table:: Findings at the first landing
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - R11
     - tt, 10 mismatch samples of pulse: the charge spans 1.961 to
       2.023 nC with a sigma of 1.14%, so mean +/- 3 sigma is 1.925 to
       2.061 nC. The sink's mirror units had been shrunk for a settling
       budget that the charge does not need.
     - serious
     - main_typical holds mean +/- 3 sigma of 10 samples at tt. The sink
       is redesigned for a ratio sigma under 0.4% a sample, and an
       edge-charge budget of 6 pC replaces the settling budget.
     - main_typical in CI. Project row sink_ratio_sigma (40 samples at tt).
       ``make pulse100`` for the datasheet.
   * - R12
     - ss, 1.62 V: the istim pin is the cascode gate at 1.37 V, leaving a
       cascoded current DAC 0.25 V.
     - moderate
     - The pin sits at most vdd - 0.5 V at every corner.
     - Project row istim_headroom (sink bench, every corner) and
       ``make crossings``.
   * - R13
     - A pump that trips twice and then sags: rail_min_v was taken up to
       the last trip, so the fall after it was not seen.
     - moderate
     - rail_min_v and rail_max_v are taken from ready to the end of the
       run. Efficiency and supply current stay over whole trip cycles.
     - reg in CI.
   * - R14
     - startup: vhv is near 0 V while the stage-1 p-wells reach vdd, so a
       deep n-well on vhv is forward-biased by up to 1.98 V at start-up.
     - serious
     - Each deep n-well is held by a selector at the highest node of its
       stage (section 5). A grounded guard ring separates the pump from
       the clock driver.
     - startup (CI) and ``make r4`` print the largest forward bias of every
       p-well and selector junction to its deep n-well and of every drain
       to its bulk.
   * - R15
     - With tb_pump_core extracted, .ic v(xdut.xcore.xstage1.fly_a) names a
       node that the flat netlist calls xstage1_fly_a, so every
       whole-macro run is voided.
     - serious
     - Flying nodes, wells and deep n-wells are nets of tb_pump_core and
       ports of the stage, labelled in the top cell of the layout.
     - reg, pulse and startup on the extracted core in CI.
   * - R16
     - ph and phb swapped on one stage only relabels the two branches, so
       the planned fault is caught by nothing.
     - serious
     - The circuit faults are a dropped divider unit and the sink cascode
       body on vss. A fault in the drawn core is patched into its layout
       script.
     - The faults check of ``signoff run``.

5. Review of the deep n-well change
===================================

The deep n-well bias of each stage (changes to the plan, section 3) was
reviewed by a reviewer who had only the specification, the plan and the
change. The review worked its cases in single-stage ngspice runs of the
stage netlist, with the kit's ps2dn and pw2dn diodes added at sizes
estimated before the layout existed. It found the two faults below. The
cases that held were the en-low rest state, a 100 us skip period at 0 uA
(deep n-well droop under 91 mV at ff, 85 C), a heavy load, en falling
mid-burst, voltage stress on stage 4 at open circuit (deep n-well at most
10.4 V against 16.4 V breakdown, selector gate at most 1.33 V), the deep
n-well's load on the output PMOS junctions, the p-well, deep n-well and
substrate PNP, and the well spacing rules.

.. list-table:: Findings of the review of the deep n-well change
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - D1
     - Selector gated by the n-wells: once pumping, the two n-wells are at
       most 0.84 V apart at ss, below the selector's threshold, so both
       devices stay off and the deep n-well charges through their p+ source
       junctions (1.10 V forward, 164 uA peak at ss from rest in the
       review's stage run).
     - serious
     - Selector gates on the opposite flying nodes, which swing a full
       phase apart, and W = 10 um. The review's stage run then gave 2.3 uA
       peak and the deep n-well within 10 mV of the higher n-well.
     - startup prints the selector source junctions with the p-wells
       (forward_dnw, 0.25 V at ss on the schematic, 0.57 to 0.71 V on the
       extracted core at the first edge, open in signoff/pending).
   * - D2
     - The deep n-well node of the schematic has no junction or
       capacitance, which hid D1 and makes the printed p-well figure
       pessimistic at rest (0.455 V without the pw2dn diode against 0.26 V
       with it, ss, single stage).
     - moderate
     - The extraction adds the deep n-well's capacitance (117 fF to the
       substrate and 32 fF to each p-well a stage). The kit's ps2dn
       and pw2dn diodes are left out of the netlists, because pw2dn stalls
       the whole-macro transient and the capacitance-only extraction has no
       diode device for LVS to match. The review's stage runs with the
       diodes bound the error.
     - startup on the extracted core in CI.

6. Review of the built specification
====================================

The built design was read as netlists, benches and logic, the pump core's
current was measured against its rail voltage on the extracted core, the
main command was started from a fresh clone, and cases that the benches did
not hold were simulated on a copy with the extracted core. The changed plan
was then read by a reviewer who had no part in it. No limit was eased.

.. list-table:: Findings of the review of the built specification
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - R17
     - ``make main`` on a fresh clone ran main_typical's 10 mismatch
       samples with tb_ctrl's 1109 transistors, 12 to 15 minutes a run.
     - serious
     - ``make main`` runs one nominal pulse. pulse includes the controller
       view spice/tb_control_logic.spice, the gate netlist in Icarus through
       d_cosim with kit buffers at its ports. reg and startup include the
       transistor view. ngspice's .if could not choose the view
       (doc/failures/ctrl-cosim-view.rst).
     - ``make main`` on a fresh clone, 132 s with other runs on the machine.
       ``make views`` (doc/runs/views.txt): 2.000272 and 2.000251 nC, ready
       at 0.8008 and 0.8022 us. CI wall time in the README.
   * - R18
     - en falls after regulation: the stages keep about 5 V over a rail
       near 0 V, stage-4 gates stand 5.13 to 5.27 V over their drains, and
       elec holds 6 V for milliseconds. A rail switch alone leaves the
       stages charged and pulls elec to -0.7 V after a pulse.
     - serious
     - tb_discharge: gated res_high_po legs with equal time constants from
       pump1 to pump3 and vhv, and a back-to-back g5v0d10v5 switch from
       elec to vhv, all driven from en in the vdd domain. The model holds
       the rail leg and the elec switch. Production test waits 100 us.
     - Bench discharge in CI, rows discharge_time, discharge_time_pulse,
       discharge_leakage, discharge_peak, discharge_gate,
       discharge_drain_bias, discharge_well_bias, discharge_elec_min.
       Crossings in doc/runs/discharge.txt. ``make r4``. Logic bench cases
       r5_retest_model and r5_retest_charged_model (listed misses) and
       r18_open_leg_retest_model.
   * - R19
     - Pump core, extracted, into a clamp: the current is flat from 3.0 to
       5.0 V (0.52, 0.70 and 0.88 mA at ss, tt and ff), so a 1 mA rail cannot
       settle near 4.4 V.
     - moderate
     - None to the circuit. Each transfer stops where the flying-node
       separation reaches the switch threshold
       (doc/failures/pump-current-limit.rst). The model keeps its current
       limit, and the 1 mA rail stays in signoff/pending.
     - ``make clamp`` (doc/runs/clamp.txt, doc/curve_clamp.png).
   * - R20
     - startup, extracted: flying nodes 1.05 V over their n-wells at the
       first edges, judged by voltage alone.
     - moderate
     - startup prints each junction's peak current and charge, the p-well
       to deep n-well estimate from the kit's diode and the guard-ring bound
       from the kit's PNP gain. A soft start (slower phase edges) was tried
       and brought the drain bias to 0.648 V at best, so the budget stays
       open with three recorded attempts.
     - startup in CI. doc/failures/pump-startup-junctions.rst.
   * - R21
     - Load step, supply step and two electrodes in series, on a copy of the
       extracted core: 5.914 to 6.086 V, 5.922 to 6.070 V, and 1.9995 to
       2.0005 nC.
     - none
     - None needed.
     - Not held in the project. The runs were made on a copy.
   * - R22
     - A drawn top signed off on Magic's flat extraction loses the tb_ctrl
       instance that pulse co-simulates.
     - serious
     - The top's simulated netlist keeps tb_ctrl as one instance, with the
       analog blocks and straps from their extractions.
     - Not built yet: the top is not drawn.
