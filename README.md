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

RESULTS_TABLE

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
each design-review run with `make r1` to `make r9` (results in doc/runs/).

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
