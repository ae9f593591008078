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

The table below gives the worst figure of each row of the specification over
the three locked corners, from `make check` (`signoff run
signoff/therapyboost.toml`) on the schematic netlists. tt is 1.8 V and 27 C,
ss is 1.62 V and 0 C with resistors and capacitors high, and ff is 1.98 V and
85 C with resistors and capacitors low. Rows that the specification sets on
an extracted layout are met on the schematic only, because the pump core is
not drawn yet.

| Row                      | Limit             | Worst (schematic)        | Least to greatest   | Status            |
|--------------------------|-------------------|--------------------------|---------------------|-------------------|
| main_typical             | 1.94 to 2.06 nC   | 1.9969 nC at tt          | 1.9969              | met               |
| main_corners             | 1.94 to 2.06 nC   | 1.9960 nC at ss          | 1.9960 to 1.9987    | met               |
| rail_min                 | at least 5.7 V    | 5.912 V at ff, 100 uA    | 5.912 to 5.949      | met               |
| rail_max                 | at most 6.6 V     | 6.104 V at tt, 100 uA    | 6.025 to 6.104      | met               |
| ripple                   | at most 400 mV    | 181.5 mV at tt           | 131.9 to 181.5      | met               |
| efficiency               | at least 35%      | 49.6% at ff              | 49.6 to 64.3        | met               |
| supply_current           | at most 1.2 mA    | 0.575 mA at tt           | 0.575               | met               |
| startup                  | at most 20 us     | 10.0 us at ss            | 4.50 to 10.0        | met               |
| trip_mismatch            | 5.85 to 6.15 V    | 6.014 V at ss, 85 C      | 5.990 to 6.014 (40 samples) | met       |
| sink_flatness            | at most 2%        | 0.60% at ff              | 0.29 to 0.60        | met               |
| bias_startup             | at most 5 us      | 0.089 us at ss           | 0.055 to 0.089      | met               |
| test_pass                | 1                 | 0                        | 0                   | pending, no sequencer yet |
| model_agreement          | at most 10%       | not measured             |                     | pending, no model yet |
| model_fail_1ma           | 0                 | not measured             |                     | pending, no model yet |
| logic_bench              | 0 failures        | not measured             |                     | pending           |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not measured |            | pending           |
| efficiency_stretch       | at least 45% (tt) | 57.9%                    | 57.9                | met (stretch)     |
| regulation_150ua stretch | 5.7 to 6.6 V      | 5.898 V at ff, 6.061 V at tt | 5.898 to 6.061  | met (stretch)     |

The verdict of that run is SIGNOFF OPEN: every failing row is on the
pending list, so the macro is not signed off. The figures of the
design-review runs are in doc/review_runs.rst.

## 3. Use

The main function at the typical corner (one full-scale pulse from a
charged rail) runs with

    make main

and prints the delivered charge. The tests, which CI runs on every landing,
run with

    make check

It builds the leaf netlists from the xschem schematics and the logic from its
SystemVerilog, runs `signoff run` on each configuration in signoff/, and
prints signoff/pending. One bench at one corner runs with
`make pulse CORNER=ss` (likewise reg, startup, trip, sink and biasstart), and
each design-review run with `make r1` to `make r9` (r5 comes with the
sequencer). Their results are in doc/review_runs.rst and doc/runs/.

## 4. Tools

The project needs these tools, installed on the machine: signoff (the
sign-off command), ngspice, xschem, Yosys with read_slang, and the sky130A
PDK under PDK_ROOT. `.ci/run` installs make, tcl and tcllib from Debian's
packages. signoff is the project's sign-off. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the pending list, signoff/pending, which is not a sign-off.

## 5. Layout of the project

| Folder    | Contents                                                            |
|-----------|---------------------------------------------------------------------|
| xschem/   | leaf cells: tb_pump_stage, tb_clkdrv, tb_divider, tb_bias, tb_comp, tb_sink |
| spice/    | tb_pump_core.spice and therapyboost.spice, hand-written             |
| rtl/      | tb_ctrl.sv                                                          |
| scripts/  | synth_ctrl.tcl, synthesis of tb_ctrl to sky130_fd_sc_hd cells and SPICE |
| benches/  | ngspice testbenches                                                 |
| signoff/  | sign-off configuration, the locked limits and the pending list      |
| runs/     | configurations of the design-review and characterisation runs       |
| doc/      | design review, review runs, production test, design failure notes   |
