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

The table below gives the worst figure of each row of the specification and
of the project's own rows over the three locked corners. tt is 1.8 V and
27 C, ss is 1.62 V and 0 C with resistors and capacitors high, and ff is
1.98 V and 85 C with resistors and capacitors low. The column "drawn core"
comes from `make check` (`signoff run signoff/therapyboost.toml`), where
tb_pump_core is simulated from its layout extraction (capacitance only) and
the other blocks from their schematics. The column "schematic" comes from
`make schematic`, which runs the whole-macro benches with the schematic
core (records in doc/runs/schematic.txt). trip, sink and biasstart hold no
part of the core, so both columns are the same run.

| Row                      | Limit              | Worst, drawn core         | Worst, schematic          | Status            |
|--------------------------|--------------------|---------------------------|---------------------------|-------------------|
| main_typical             | 1.94 to 2.06 nC    | 1.987 to 2.014 nC         | 1.984 to 2.017 nC         | met               |
| main_corners             | 1.94 to 2.06 nC    | 2.000 to 2.001 nC         | 2.000 to 2.001 nC         | met               |
| rail_min                 | at least 5.7 V     | 5.910 V at ff, 100 uA     | 5.909 V at ff, 100 uA     | met               |
| rail_max                 | at most 6.6 V      | 6.081 V at ff, 0 uA       | 6.106 V at tt, 100 uA     | met               |
| ripple                   | at most 400 mV     | 165.1 mV at ff            | 184.3 mV at tt            | met               |
| efficiency               | at least 35%       | 50.8% at ff               | 51.9% at ff               | met               |
| supply_current (tt)      | at most 1.2 mA     | 0.554 mA                  | 0.539 mA                  | met               |
| startup                  | at most 20 us      | 9.81 us at ss             | 9.90 us at ss             | met               |
| trip_mismatch            | 5.85 to 6.15 V     | 5.991 to 6.015 V (40 samples) | same run              | met               |
| sink_flatness            | at most 2%         | 0.31% at ss               | same run                  | met               |
| bias_startup             | at most 5 us       | 0.089 us at ss            | same run                  | met               |
| sink_ratio_sigma (project) | at most 0.4%     | 0.262% (40 samples, tt)   | same run                  | met               |
| istim_headroom (project) | at least 0.5 V     | 0.919 V at ss             | same run                  | met               |
| test_pass                | 1                  | 0                         | 0                         | pending, no sequencer yet |
| model_agreement, model_fail_1ma | at most 10%, 0 | not measured            |                           | pending, no model yet |
| logic_bench              | 0 failures         | not measured              |                           | pending           |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not measured |          | pending           |
| efficiency_stretch (tt)  | at least 45%       | 60.0%                     | 61.8%                     | met (stretch)     |
| regulation_150ua stretch | 5.7 to 6.6 V       | 5.907 to 6.059 V          | 5.900 to 6.055 V          | met (stretch)     |

main_typical is mean - 3 sigma to mean + 3 sigma of 10 mismatch samples at
tt. For the schematic these were taken from the tt samples recorded in
doc/runs/schematic.txt. Over 100 mismatch samples at tt (`make pulse100`,
drawn core, doc/runs/pulse100.txt) the charge spans 1.987 to 2.015 nC with
a sigma of 0.0046 nC (0.23%), and mean - 3 sigma to mean + 3 sigma is
1.986 to 2.014 nC. The verdict of `make check` is SIGNOFF OPEN: every
failing row is on the pending list, signoff/pending, so the macro is not
signed off. The two circuit faults (tests/faults/divider_unit.patch and
sink_body.patch) are caught by the faults check of that run.

Start-up from enable forward-biases junctions of the pump for the first few
clock edges: the flying nodes rise up to 1.05 V above their PMOS n-wells and
the n-wells up to 0.71 V above their deep n-well (startup, drawn core),
against a design budget of 0.4 V. In regulation the same prints stay at or
under 0.48 V. This budget is open in signoff/pending
(doc/failures/pump-startup-junctions.rst). The stage 4 flying capacitors
hold up to 5.09 V at ss during start-up (drawn core), past the kit's 5.0 V
model range for a single MIM, which the specification fixes for them.

## 3. Drawn pump core

tb_pump_core is drawn by layout/tb_pump_core.tcl with the kit's Magic device
generators: the stage once, placed four times between the ph and phb straps
(1.19 Ohm end to end), each flying capacitor as 22 MIM units above and
below its stage with the two branches mirrored, the NMOS p-wells in one
deep n-well a stage, the PMOS n-wells outside it, and the clock driver
inside a grounded guard ring. It is 322 x 803 um (0.259 mm2).
`signoff run signoff/tb_pump_core.toml` gives SIGNOFF PASS: DRC (the kit's
KLayout deck and Magic's full rules), LVS, extraction, the current into a
6.0 V rail clamp (0.450 mA at ss to 0.698 mA at ff against at least 0.2 mA,
extracted) and the planted fault tests/faults/mim_via.patch, which LVS
catches. Magic's extraction holds every device of the four stages and the
driver (176 MIM units, 96 and 296 g5v0d10v5 fingers, 110 and 404 1.8 V
fingers). The whole-macro runs use that extraction with each group of
parallel fingers merged into one instance (`make extracted`,
doc/failures/layout-extraction-runtime.rst).

![tb_pump_core layout](doc/tb_pump_core_layout.png)

The picture is generated from build/layout/tb_pump_core.gds by
scripts/layout_png.py (`make png`).

## 4. Use

The main function at the typical corner (one full-scale pulse from a
charged rail) runs with

    make main

and prints the delivered charge. The tests, which CI runs on every landing,
run with

    make check

It builds the leaf netlists from the xschem schematics, the logic from its
SystemVerilog, the layout of the pump core and its extraction, tests the
project's finger merge, runs `signoff run` on each configuration in
signoff/, and prints signoff/pending. One bench at one corner runs with
`make pulse CORNER=ss` (likewise reg, startup, trip, sink and biasstart).
`bash .ci/run` on a fresh clone of main (commit 95568e2) with the shared
folder beside it, an empty HOME and CI=true exited 0 in 615 s of wall time
on 8 cores, against an aim of 30 minutes. Its longest single simulation was
a reg run at ff and 0 uA, 183 s. Longer runs are make targets whose records
go to doc/runs/:

| Target          | Run                                                        |
|-----------------|------------------------------------------------------------|
| make schematic  | pulse, reg and startup on the schematic core               |
| make pulse100   | pulse at tt over 100 mismatch samples                      |
| make crossings  | each block's shortest bench at the corner crossings (doc/crossings.rst) |
| make r1 to r9   | the design-review runs (doc/review_runs.rst; r5 comes with the sequencer) |

## 5. Tools

The project needs these tools, installed on the machine: signoff (the
sign-off command), ngspice, xschem, Magic, Netgen, KLayout, Yosys with
read_slang, and the sky130A PDK under PDK_ROOT. `.ci/run` installs make,
tcl and tcllib from Debian's packages. signoff is the project's sign-off.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list, signoff/pending,
which is not a sign-off.

## 6. Layout of the project

| Folder    | Contents                                                            |
|-----------|---------------------------------------------------------------------|
| xschem/   | leaf cells: tb_pump_stage, tb_clkdrv, tb_divider, tb_bias, tb_comp, tb_sink |
| spice/    | tb_pump_core.spice and therapyboost.spice, hand-written             |
| rtl/      | tb_ctrl.sv                                                          |
| layout/   | tb_pump_core.tcl, the layout of the pump core                       |
| scripts/  | synthesis of tb_ctrl, the finger merge of the extraction, the layout picture |
| benches/  | ngspice testbenches                                                 |
| signoff/  | sign-off configurations, the locked limits and the pending list     |
| runs/     | configurations of the design-review, crossing and characterisation runs |
| tests/    | planted faults, and the test of the finger merge with its cases     |
| doc/      | design review, review runs, crossings, production test, design failure notes, run records |
