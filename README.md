# TherapyBoost

TherapyBoost is a SKY130 hard macro for a visual intracortical stimulator. It
pumps a 1.62 to 1.98 V supply up to a regulated 6.0 V compliance rail (vhv)
with 500 pF on chip, and sinks 100 uA, 20 us cathodic pulses from that rail
through a cortical microelectrode that drops about 4.5 V. A four-stage
cross-coupled charge pump in g5v0d10v5 devices runs at the 10 MHz bench
clock. It is regulated by skipping clock cycles: a res_high_po divider feeds
a continuous-time comparator against the 1.20 V bench reference, and a latch
clock gate stops the pump within half a cycle.

The comparator's hysteresis acts only after a trip, by lowering the falling
threshold. The rising trip is therefore 5 x vref plus the input offset, and
the rail sits in a narrow window at every corner with no trim.

## 1. Block diagram

```
 vdd                                                                  vhv (6.0 V rail)
  |                                                                     |
 clk   +---------+  ckg  +-----------+  ph, phb  +---------------+      |    +----------+
 ----->| tb_ctrl |------>| tb_clkdrv |==========>| 4 x           |------+----| 500 pF   |
 en -->| (logic) |       +-----------+           | tb_pump_stage |      |    | MIM x2   |
 test->|         |       \___________ tb_pump_core ______________/      |    | in series|
 stim->|         |<--cmp--+---------+  fb  +------------+                |    +----------+
 ready<|         |        | tb_comp |<-----| tb_divider |----------------+
 sout< |         |<-+     +---------+      +------------+                |
 pass< |         |  |  vref ---^  ^ nbias                          electrode (bench)
 done< +---------+  |             |                                      |
          | sink_on  +- bias_ok - tb_bias <- en                          |
          +------------------------------> tb_sink <- istim ----------- elec
```

## 2. Results

The table below gives each row of the specification and of the project's
own rows over the three locked corners, least to greatest, and the corner
of the worst figure. tt is 1.8 V and 27 C, ss is 1.62 V and 0 C with
resistors and capacitors high, and ff is 1.98 V and 85 C with resistors and
capacitors low. The column "Every block extracted" comes from `make check`
(`signoff run signoff/therapyboost.toml`) in the CI run of commit fb1c681:
every analog block is simulated from its layout extraction (capacitance
only), and tb_ctrl from its gate netlist, with the kit's cells at
transistor level in reg, startup and the model's block runs and
co-simulated as logic in pulse and discharge. signoff marks those rows
"met on the schematic", because tb_ctrl and the kit's buffers at the
co-simulation ports are not drawn yet. trip, sink and biasstart are block
benches on the extractions. The column "Core extracted" is the CI run of
commit 0bf2bdc, with only the pump core drawn and the other blocks from
their schematics. The model rows are model figures with parameters from
block runs at the same corner. `make schematic` (doc/runs/schematic.txt)
was run with the schematic core before the sequencer was added, and has
not been run since.

| Row | Limit | Core extracted (0bf2bdc) | Every block extracted | Worst at | Status |
|---|---|---|---|---|---|
| main_typical | at least 1.94, at most 2.06 nC | 1.9849 to 2.017 nC | 1.9897 to 2.0104 nC | tt, 3sigma of 10 samples | met on the schematic |
| main_corners | at least 1.94, at most 2.06 nC | 2 to 2.0009 nC | 1.9995 to 2.0005 nC | ff | met on the schematic |
| rail_min | at least 5.7 V | 5.9112 to 5.9493 V | 5.9191 to 5.9558 V | ff iload=0.0001 | met on the schematic |
| rail_max | at most 6.6 V | 6.0263 to 6.0813 V | 6.0415 to 6.1141 V | ff iload=0 | met on the schematic |
| ripple | at most 400 mV | 111.53 to 166.06 mV | 111.88 to 147.19 mV | ff iload=0.0001 | met on the schematic |
| efficiency | at least 35 % | 50.547 to 65.287 % | 50.099 to 64.996 % | ff iload=0.0001 | met on the schematic |
| supply_current | at most 1.2 mA | 0.55977 to 0.55977 mA | 0.56142 mA | tt iload=0.0001 | met on the schematic |
| startup | at most 20 us | 4.3516 to 9.8647 us | 4.7019 to 10.458 us | ss | met on the schematic |
| trip_mismatch | at least 5.85, at most 6.15 V | 5.991 to 6.0149 V | 5.9942 to 6.0244 V | ss temp=85 vdd=1.62 sample 7 | met |
| sink_flatness | at most 2 % | 0.11155 to 0.3106 % | 0.11184 to 0.31205 % | ss | met |
| bias_startup | at most 5 us | 0.054762 to 0.089034 us | 0.066798 to 0.10961 us | ss | met |
| test_pass | at least 1, at most 1 | 1 to 1  | 1 | tt | met on the schematic |
| model_agreement | at most 10 % | 0.055339 to 2.9335 % | 0.15307 to 1.5448 % | ss | met on the schematic |
| model_fail_1ma | at least 0, at most 0 | 0 to 0  | 0 | tt | met on the schematic |
| logic_bench | at least 0, at most 0 | 0 to 0  | 0 | tt | met |
| flow_violations | at least 0, at most 0 | 0 to 0  | 0 | tt | met |
| flow_setup_slack | at least 0 ns | 0.5977 to 0.5977 ns | 0.5977 ns | tt | met |
| flow_hold_slack | at least 0 ns | 0.2026 to 0.2026 ns | 0.2026 ns | tt | met |
| efficiency_stretch | at least 45 % | 59.397 to 59.397 % | 59.23 % | tt iload=0.0001 | met on the schematic (stretch) |
| regulation_150ua_min_stretch | at least 5.7 V | 5.9117 to 5.9139 V | 5.9093 to 5.9202 V | ff iload=0.00015 vdd=1.62 | met on the schematic (stretch) |
| regulation_150ua_max_stretch | at most 6.6 V | 6.0431 to 6.0581 V | 6.0459 to 6.0607 V | ff iload=0.00015 vdd=1.62 | met on the schematic (stretch) |
| sink_ratio_sigma | at most 0.4 % | 0.26188 to 0.26188 % | 0.23863 % | tt, sigma of 40 samples | met |
| istim_headroom | at least 0.5 V | 0.91884 to 1.3443 V | 0.91886 to 1.3443 V | ss | met |
| model_trip | at least 5.85, at most 6.15 V | 6.0062 to 6.007 V | 6.0068 to 6.0083 V | ff | met on the schematic |
| discharge_time | at most 100 us | not a row then | 30.364 to 53.464 us | ss voc=1 | met on the schematic |
| discharge_time_pulse | at most 100 us | not a row then | 30.064 to 47.918 us | ss pulse=1 | met on the schematic |
| discharge_leakage | at most 10 nA | not a row then | 0.05042 to 3.3868 nA | ff voc=0 | met on the schematic |
| discharge_peak | at most 1 mA | not a row then | 0.19302 to 0.3898 mA | ff voc=1 | met on the schematic |
| discharge_gate | at most 5 V | not a row then | 2.2834 to 2.3333 V | tt voc=1 | met on the schematic |
| discharge_drain_bias | at most 0.4 V | not a row then | 0.027131 to 0.14773 V | ff voc=0 | met on the schematic |
| discharge_well_bias | at most 0.4 V | not a row then | 3.6798e-05 to 0.00025704 V | ss voc=0 | met on the schematic |
| discharge_elec_min | at least -0.3 V | not a row then | 0.0015513 to 0.02068 V | ff pulse=2 | met on the schematic |

main_typical is mean - 3 sigma to mean + 3 sigma of 10 mismatch samples at
tt. Over 100 mismatch samples at tt (`make pulse100`, drawn core,
doc/runs/pulse100.txt, run before the sequencer was added) the charge spans
1.987 to 2.015 nC with a sigma of 0.0046 nC (0.23%). The seven block
configurations and therapyboost.toml end in SIGNOFF PASS in the CI run of
the column "Every block extracted" (spec 29 of 29 in 3830 s). The macro is
still not released, because signoff/pending lists two test misses, the
model's 1 mA rail and four design budgets. The faults check of
therapyboost.toml plants the two circuit faults
(tests/faults/divider_unit.patch, twice, and sink_body.patch), each in the
schematic and the layout, and the counter fault
(tests/faults/counter_wrap.patch). In that run it caught all four
(divider_unit in the extracted macro, divider_unit_model, sink_body and
counter_wrap, 4 of 4 in 1108 s). LVS caught the layout faults of
tb_pump_core.toml and tb_comp.toml in that run.

Start-up from enable forward-biases junctions of the pump for the first
few clock edges: the flying nodes rise up to 1.07 V above their PMOS
n-wells and the wells up to 0.86 V above their deep n-well (startup in the
CI run of commit fb1c681, every block extracted), against a design budget
of 0.4 V. The startup bench with the junction probes, `make junctions`
(benches/startup_junctions.sp, doc/runs/junctions.txt), prints each
junction's peak current and charge. At commit fb1c681, every block
extracted, it gave flying-node junction peaks of 3.3 to 6.5 mA and 0.27 to
13.0 pC in all (ss to ff), and bounded the current that the guard ring can
collect by 3.2 to 9.6 mA (an estimate from the kit's PNP gain). This budget
is open in signoff/pending (doc/failures/pump-startup-junctions.rst). The
start-up begins from a rest state in which the discharge legs hold pump1 at
0 V and the stage-1 p-wells sit 0.49 V (tt), 0.67 V (ss) and 0.20 V (ff)
above their deep n-well, against the same 0.4 V budget
(doc/failures/rest-pwell-dnw.rst, open in signoff/pending as
budget-rest-well-bias). The stage 4 flying capacitors
hold up to 4.99 V at ff during start-up and 5.003 V in regulation at ff with
no load (startup and reg of the same run), at the edge of the kit's 5.0 V
model range for a single MIM, which the specification fixes for them.

### 2.1 Discharge while disabled

When en falls, tb_discharge empties pump1 to pump3 and the rail through
gated res_high_po legs with equal time constants (about 15 us at tt), and
a back-to-back g5v0d10v5 switch holds elec to the falling rail. The table
below gives the worst figure of each discharge row at each locked corner,
from regulation, from a rail at 5 x vdd, and with en dropped during and
just after a full pulse (`signoff sim signoff/therapyboost.toml discharge
--corner X`, extracted core, other blocks schematic, tb_ctrl as
co-simulated logic, doc/runs/discharge.txt), before the other blocks were
drawn. The table in section 2 gives the same rows with every block
extracted.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| discharge_time | at most 100 us | 42.66 us | 51.46 us | 34.76 us |
| discharge_time_pulse | at most 100 us | 36.96 us | 46.12 us | 29.19 us |
| discharge_leakage | at most 10 nA | 0.085 nA | 0.036 nA | 3.32 nA |
| discharge_peak | at most 1 mA | 0.315 mA | 0.254 mA | 0.389 mA |
| discharge_gate | at most 5.0 V | 2.33 V | 2.28 V | 2.30 V |
| discharge_drain_bias | at most 0.4 V | 0.027 V | 0.028 V | 0.148 V |
| discharge_well_bias | at most 0.4 V | 0.0002 V | 0.0003 V | 0.0002 V |
| discharge_elec_min | at least -0.3 V | 0.0047 V | 0.017 V | 0.0014 V |

At the five crossings (`make crossings` at commit fb1c681, every drawn
block extracted, doc/crossings.rst and doc/runs/crossings.txt) the slowest
discharge is 60.46 us (ff with passives high, from 5 x vdd), the largest
leg current 0.41 mA, gate stress 2.53 V, drain bias 0.15 V and leakage
3.39 nA, and elec stays above 0 V.

The stage-1 flying node fly1_b is left near vdd plus a PMOS threshold
(2.26 to 2.31 V at 110 us), because its switch to pump1 is gated from fly1_a, which
stays at vdd. The other flying nodes end under 0.8 V. The bench's
preset holds en low for 0.3 us before enabling, so the legs take about 2%
off the preset rail before the run starts, in every whole-macro bench.

## 3. Production test, model, logic and flow

The production-test sequencer in tb_ctrl counts clock cycles from enable to
the first accepted trip, saturates at 255, raises done and pass, and
shifts the count out on sout (doc/production_test.rst). On transistors,
startup at 100 uA reads 66 at tt, 106 at ss and 46 at ff with pass and done high
(extracted core, `make check`).

The real-number model (model/therapyboost_model.sv) holds the pump as Voc
and Rout with its current limit and the charge of its own stages, the rail
and divider, the comparator's trips and delay, the sink into the electrode
model, and the RTL of tb_ctrl gating the pump. The bench `model` takes each
parameter from block runs at its own corner (every analog block extracted)
and compares the time from enable to the first trip at 100 uA with a
transistor start-up made in the same command. In the CI and `--release`
runs of commit fb1c681 the model's first trip is within 1.6% of the transistors at every
corner, its rising trip is 6.007 to 6.008 V, and its production test at
1 mA ends with pass low. Its rail at 1 mA falls to 0.08 to 0.20 V, not to
the 4.4 V that a linear Voc - 1 mA x Rout gives, because the pump's current
saturates below 5 V, at 0.50 to 0.86 mA with the rail held at 3 V (listed in
signoff/pending). Over a 300 Hz train of 20 us, 100 uA pulses the rail's
lowest point is 5.91 V at tt and it never leaves regulation (`make
train`, doc/runs/train.txt).

The logic bench (benches/logic_bench.sv, in Icarus around the RTL and the
model) holds 27 cases. All pass but two listed misses
(tests/cases/logic_misses.txt, doc/production_test.rst section 4): the R5
retest 50 us after a first test and the retest on a rail 20 mV past the
trip after 200 ns of en low. With the discharge legs both find the rail
emptied or below the falling trip and pass with a short or whole count,
where the cases expect the test to end at once. A part whose discharge leg
is open ends its retest at once with pass low (r18_open_leg_retest_model). The reset test finds no unknown or
floating output on the RTL or on the gate netlist. The stock OpenROAD flow of tb_ctrl
(flow/tb_ctrl.tcl, ORFS sky130hd, slow and fast corners with a 5% derate)
routes with 0 violations, a worst setup slack of 0.598 ns and a worst hold slack
of 0.203 ns.

The planted counter fault (tests/faults/counter_wrap.patch) fails the logic
bench, and the divider-unit patch, as a second fault entry, moves the
model's trip level out of its row. Both are caught by the faults check of
`make check`.

## 4. Drawn blocks

Every analog leaf is drawn by one short Magic script in layout/ with the
kit's device generators, and each has a configuration of its own in
signoff/ (kind analog, the three locked corners) with DRC (the kit's
KLayout deck and Magic's full rules), LVS, extraction and one row on the
block alone, judged on its extraction. In signoff/therapyboost.toml every
leaf carries its layout key and is simulated from Magic's extraction
(capacitance only) with its parallel fingers and units merged
(`make extracted`, scripts/merge_fingers.tcl). The table below gives each
block's outline and its row at tt, ss and ff (`signoff run
signoff/<block>.toml` in the CI run of commit 81b605d, extracted).

| Block | Outline (um) | Row of its configuration | Limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| tb_pump_core | 322 x 803 | current into a 6.0 V rail clamp | at least 0.2 mA | 0.598 | 0.450 | 0.698 |
| tb_railcap | 777 x 785 | capacitance from vhv to vss | at least 450 pF | 521 | 582 | 463 |
| tb_divider | 104 x 690 | error of fb/vhv against 1/5 at 6.0 V (no mismatch) | at most 0.2 % | 7e-10 | 6e-10 | 2e-10 |
| tb_comp | 50 x 37 | delay at 10 mV overdrive | at most 40 ns | 29.9 | 28.7 | 38.3 |
| tb_bias | 133 x 124 | en high to bias_ok high | at most 2 us | 0.193 | 0.275 | 0.152 |
| tb_sink | 317 x 117 | sink current change from 0.8 to 5.5 V | at most 1 % | 0.203 | 0.312 | 0.112 |
| tb_discharge | 75 x 128 | en low to every node under 0.5 V, block alone | at most 100 us | 59.4 | 76.3 | 48.5 |

The pump core is drawn as the plan gives it: the stage once, placed four
times between the ph and phb straps (1.19 Ohm end to end), each flying
capacitor as 22 MIM units above and below its stage with the two branches
mirrored, the NMOS p-wells in one deep n-well a stage, the PMOS n-wells
outside it, and the clock driver inside a grounded guard ring. The other
blocks carry the matching they need.

- tb_divider: the 20 units and two end dummies are 22 straight 665 um
  res_high_po strips in one guard ring, in the order A B C D E E D C B A
  twice, so the five segments share one centre. The MIM ladder stands
  beside the string and was graded again from the extracted tap loads
  (doc/failures/layout-tb_divider-ladder.rst). fb follows a 1.5 V/us ramp
  within -2.9 to +10.1 ns at tt, ss and ff (`make r3`, extracted divider,
  doc/runs/r3.txt). Its row is read without mismatch, so it finds a unit
  drawn wrong; the ratio's spread is held by trip_mismatch on the same
  extraction. A run of 20 mismatch samples at tt on a copy of the project
  gave a worst ratio error of 0.062%.
- tb_comp: the input pair and the load are each one A B B A row of
  fingers with dummies at both ends, and the eight tail units share a row
  with dummies. The tail gained an eighth unit to hold the delay at ff
  with the drawn wiring (doc/failures/layout-tb_comp-delay.rst).
- tb_sink: the eleven mirror units and the replica form one row of
  14 columns (dummy, Mref, Mout1 to Mout5, Min, Mout6 to Mout10, dummy),
  with Min on the outputs' centroid. The cascodes sit in three p-wells in
  one deep n-well tied to vdd, and the cascode filter is twelve 28.8 um
  MIM units.
- tb_railcap: 550 cap_mim_m3_2 units stand straight over 550
  cap_mim_m3_1 units, joined by full sheets of met3 (vss), met4 (mid) and
  met5 (vhv), with the bleeder's two 20 mm legs beside the array
  (doc/failures/layout-tb_railcap-stack.rst). Moving the capacitor into
  this leaf left pulse and reg at tt unchanged (doc/runs/railcap.txt).
- tb_bias and tb_discharge: one row of devices over a wiring channel, and
  four legs each with its resistor standing over its switch.

Drawing changed a few schematic values, each with a failure note in
doc/failures/: the estimated wire loads inside tb_divider and tb_comp left
their schematics, the resistors of tb_bias and tb_discharge moved to the
kit's fixed-width res_high_po models that the generators draw, and the
sink's filter became units the generator can draw. The top netlist keeps
its estimated loads of the nets between blocks (cw_* in
spice/therapyboost.spice), which stand for the straps of the top until it
is drawn.

The circuit faults now reach the extractions: tests/faults/divider_unit.patch
and tests/faults/sink_body.patch plant the same fault in the schematic and
in the layout script, and the faults check rebuilds both. LVS catches the
planted layout faults tests/faults/mim_via.patch (tb_pump_core) and
tests/faults/pair_drain_via.patch (tb_comp, one input finger's drain via
left out).

![Drawn blocks](doc/blocks_layout.png)

The drawn blocks side by side at one scale, from the pump core on the
left to tb_discharge on the right (scripts/blocks_png.py, `make png`). The
outlines add up to 1.004 mm2 before the logic and the top's straps, of
which the rail capacitor takes 0.609 mm2, against the macro's budget of
1 mm2. The budget is open in signoff/pending until the top is drawn.

![tb_pump_core layout](doc/tb_pump_core_layout.png)

The pump core alone (scripts/layout_png.py).

## 5. Use

The main function at the typical corner (one full-scale pulse from a
charged rail) runs with

    make main

and prints the delivered charge. It runs one nominal pulse at tt with every
analog block extracted and tb_ctrl's gate netlist simulated as logic
(spice/tb_control_logic.spice, d_cosim with Icarus and kit buffers at every
port). On a fresh clone of commit d44b35f it printed charge_nc=1.9999 in
307 s of wall time, the build of every layout and extraction included,
while a sign-off run shared the machine. `make
views` runs the same pulse with tb_ctrl's kit cells at transistor level
beside it (doc/runs/views.txt, extracted core): 2.000272 against 2.000251 nC,
with ready at 0.8008 against 0.8022 us. The tests, which CI runs on every landing,
run with

    make check

It builds the leaf netlists from the xschem schematics, the logic from its
SystemVerilog, the layouts of the drawn blocks and their extractions, tests the
project's finger merge, runs `signoff run` on each configuration in
signoff/, and prints signoff/pending. One bench at one corner runs with
`make pulse CORNER=ss` (likewise reg, startup, trip, sink, biasstart and discharge).
`bash .ci/run` on a fresh clone of main with the shared folder beside it,
an empty HOME and CI=true is the CI run. Before this step it took 2455 s on
8 cores with nothing else running (commit 7201b88), and 4756 s at the
landing of commit 718f74c, with tb_discharge in the macro and reg and
startup allowed 60 minutes (doc/failures/bench-run-time.rst). With every
block drawn, the run of commit 81b605d gave SIGNOFF PASS for the seven
block configurations but spec 27 of 29 in therapyboost.toml in 4214 s of
its spec check: reg at ff and 0 uA held a single trip and stopped on a
division (doc/failures/bench-reg-one-trip.rst). The run of commit 07fde4d,
with that fixed, again gave SIGNOFF PASS for the block configurations, and
in therapyboost.toml every row but the three model rows was met (spec 26 of
29 in 4580 s): the model bench at ss passed its 30 minute limit. The model
bench now has 60 minutes (doc/failures/bench-model-time.rst), and the run
of commit fb1c681 gave SIGNOFF PASS for all eight configurations: spec 29
of 29 in 3830 s and faults 4 of 4 in 1108 s in therapyboost.toml, and a CI
wall time of 5598 s on 8 cores with nothing else running. The aim of 30
minutes is not met, because reg at 0 uA and startup keep tb_ctrl's kit
cells at transistor level and took 33 to 45 minutes each in that run,
with eight runs sharing the cores. The sequencer's registers make every whole-macro
transient several times slower (doc/failures/ctrl-simulation-time.rst), so
pulse, the re-enable run and the discharge bench include the co-simulated
view of tb_ctrl, and reg, startup and the model's block runs include its
transistor view (spice/tb_control_gates.spice). A deck chooses the view by
the file it includes, because ngspice's .if breaks the kit's models
(doc/failures/ctrl-cosim-view.rst). The logic is simulated with
`method=gear trtol=3` (doc/failures/ctrl-shift-timestep.rst). Longer runs
are make targets whose records go to doc/runs/:

| Target          | Run                                                        |
|-----------------|------------------------------------------------------------|
| make schematic  | pulse, reg and startup on the schematic core               |
| make pulse100   | pulse at tt over 100 mismatch samples                      |
| make views      | pulse at tt with each view of tb_ctrl (doc/runs/views.txt) |
| make junctions  | startup with every junction's current and charge, every corner (doc/runs/junctions.txt) |
| make crossings  | each block's shortest bench at the corner crossings (doc/crossings.rst) |
| make r1 to r9   | the design-review runs (doc/review_runs.rst); r4 rerun with the discharge legs, the others before the sequencer |
| make train      | the model's 300 Hz train at tt (doc/runs/train.txt, doc/train.png) |
| make clamp      | the drawn core's current into a 3.0 to 6.0 V clamp at each corner (doc/runs/clamp.txt, doc/curve_clamp.png) |
| make plots      | the datasheet curves from the last make check (doc/curve_*.png) |
| make png        | the pictures of the drawn blocks (doc/blocks_layout.png, doc/tb_pump_core_layout.png) |

## 6. Release view

Every configuration was run with `--release` at commit fb1c681 (the design
of the current main; later commits change records only), one after the
other, in the build folder of that commit's CI run, with nothing else
running on the machine's 8 cores for most of it (`make main` ran beside it
for 5 minutes, and a few one-off operating-point runs of under a minute):

| Configuration | Verdict | Checks passed | Not applicable |
|---|---|---|---|
| signoff/therapyboost.toml | SIGNOFF PASS | lock 2/2, spec 29/29 (3133 s), faults 4/4 (1123 s) | logic, liberty, arcs, reference (no Liberty view: the [[spec]] rows judge the netlists and the model), rebuilt (none listed), goals (none bounded) |
| signoff/tb_pump_core.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2, faults 1/1 (292 s in all) | lef (no LEF handed over), rebuilt, goals |
| signoff/tb_comp.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2, faults 1/1 (13 s) | lef, rebuilt, goals |
| signoff/tb_railcap.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2 (131 s) | lef, rebuilt, goals, faults (none listed) |
| signoff/tb_divider.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2 (16 s) | lef, rebuilt, goals, faults |
| signoff/tb_sink.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2 (15 s) | lef, rebuilt, goals, faults |
| signoff/tb_bias.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2 (6 s) | lef, rebuilt, goals, faults |
| signoff/tb_discharge.toml | SIGNOFF PASS | lock, pex, lvs, drc, spec 2/2 (5 s) | lef, rebuilt, goals, faults |

The release bars therefore refuse nothing that the configurations hold.
They do not judge what the configurations leave out, and signoff's own
notes name it:

- tb_ctrl and the kit's buffers at its co-simulation ports are simulated
  from their SPICE netlists, with no layout extracted.
- Wire resistance is not extracted (parasitics "c").
- Antenna rules are not run, and density rules only where a cell asks
  for them.
- The block configurations simulate no mismatch; the macro's mismatch rows
  (main_typical, trip_mismatch, sink_ratio_sigma) do.
- The top cell, with the logic and the straps between blocks, is not
  drawn, so the cw_* loads of the top netlist still stand for its wiring.

A release of the macro still needs the items of signoff/pending: the two
listed logic misses, the model's 1 mA rail and the four design budgets
(pump settling at ss, start-up junction bias, the macro's area and the
stage-1 p-well bias at rest). No row of the specification is missed, so
none stands as out of reach.

## 7. Tools

The project needs these tools, installed on the machine: signoff (the
sign-off command), ngspice, xschem, Magic, Netgen, KLayout, Yosys with
read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, and the sky130A PDK under PDK_ROOT. `make train` and `make plots`
need gnuplot (Debian's gnuplot-nox), which CI does not use. `.ci/run` installs make,
tcl and tcllib from Debian's packages. signoff is the project's sign-off.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list, signoff/pending,
which is not a sign-off.

## 8. Layout of the project

| Folder    | Contents                                                            |
|-----------|---------------------------------------------------------------------|
| xschem/   | leaf cells: tb_pump_stage, tb_clkdrv, tb_divider, tb_bias, tb_comp, tb_sink, tb_discharge, tb_railcap |
| spice/    | tb_pump_core.spice and therapyboost.spice, hand-written             |
| rtl/      | tb_ctrl.sv                                                          |
| model/    | real-number model, its cases and the model bench with its block decks |
| flow/     | OpenROAD flow script of tb_ctrl, its SDC and configuration          |
| layout/   | one Magic script a drawn block                                      |
| scripts/  | synthesis of tb_ctrl, the finger merge of the extraction, the divider ladder's grading, the layout pictures, the datasheet curves |
| benches/  | ngspice testbenches, the logic bench and reset test                 |
| signoff/  | sign-off configurations, the locked limits and the pending list     |
| runs/     | configurations of the design-review, crossing and characterisation runs |
| tests/    | planted faults, and the test of the finger merge with its cases     |
| doc/      | datasheet, design review, review runs, crossings, production test, design failure notes, run records |
