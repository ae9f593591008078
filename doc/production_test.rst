==================================
TherapyBoost production test mode
==================================

1. Sequencer
============

In production test (test high) the sequencer in tb_ctrl measures how many
clock cycles the pump needs to charge the rail from enable to its first
trip. It counts clock cycles from the rising edge of en, synchronised to clk,
and saturates at 255. Its counter is released by the synchronised en alone,
so it counts and saturates whether or not the bias ever starts.

A comparator trip is accepted only after the pump has been released, that
is two clocks after both en and bias_ok are high. A slow bias therefore
shows as a long count, and a dead bias as a count of 255.

The sequencer stops at the first accepted trip or at 255, whichever comes
first, and raises done. pass is high only when a trip was accepted below
255. If the first sample after release already reads "stop", the rail was
charged before the test began, so the sequencer ends at once with done high
and pass low. The count is then shifted out on sout, MSB first, one bit at
each rising clock edge after done. A tester samples sout on falling edges.

The sequencer's flops are clock-gated while test is low. test is
synchronised to clk and captured once at release, so a test raised or
lowered while en is high waits for the next enable. en must have been low
for at least 100 us before a test starts, so that the count starts from a
discharged rail. That is the discharge time of tb_discharge, which empties
the pump's stages and the rail in 35 to 51 us at the locked corners and in
58 us at the slowest crossing (discharge bench, doc/runs/discharge.txt,
extracted core at the corners, schematic core at the crossings).

The 100 us rule holds at power-up too. With en rising together with vdd,
the count, done and pass start undefined, and pass can read high on a part
whose bias never started. The logic has no power-on reset: its registers
are cleared only while en is low with vdd up, so en must be held low while
vdd rises.

The MSB is on sout from the first rising clock edge after done, and each
further rising edge shifts out the next bit. sout is low before done and
holds the LSB after it.

2. Expected counts
==================

The table below gives the outcome that the logic bench must show for each
case.

.. list-table:: Production test cases
   :header-rows: 1

   * - Case
     - Count
     - pass
     - done
   * - Healthy part at 100 uA, trip 80 cycles after release
     - about 30 to 130 (bias start-up, release and pump cycles)
     - high
     - at the trip
   * - Bias starts after 18 us, trip 80 cycles after release
     - 255
     - low
     - at 255
   * - Bias starts after 18 us, trip 30 cycles after release
     - about 215 (a slow bias is screened by the tester's count limit)
     - high
     - at the trip
   * - Bias never starts
     - 255
     - low
     - at 255
   * - Rail already above the trip at release
     - cycles to the first sample
     - low
     - at once
   * - 1 mA load, rail settles below the trip
     - 255
     - low
     - at 255

3. Implementation
=================

The sequencer is part of tb_ctrl (rtl/tb_ctrl.sv). Its registers are listed
in the table below. Every register is cleared while en is low.

.. list-table:: Sequencer registers
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Function
   * - en_sync
     - 3
     - clk
     - en synchroniser, releases the count
   * - test_sync
     - 2
     - clk
     - test synchroniser
   * - test_mode
     - 1
     - clk
     - test captured on the third rising edge after en, then held
   * - count
     - 8
     - gated
     - cycle count, then the shift register of the serial word
   * - sampled
     - 1
     - gated
     - a settled sample has been taken, so a trip now counts as a pass
   * - done, pass
     - 2
     - gated
     - test outcome
   * - shifting
     - 1
     - gated
     - shift-out started, enables sout

The gated clock comes from a second kit latch gate (sky130_fd_sc_hd__dlclkp_1)
enabled by test_mode. The count increments on every gated edge from the
fourth rising edge after en, so the count is the number of rising clock
edges from en to the edge that raises done, less four. The shift copies the
LSB into the vacated bit, and sout is count[7] once shifting is set, so
sout holds the LSB after seven shifts with no bit counter.

4. Verification
===============

The logic bench (benches/logic_bench.sv, run by the bench ``logic``) holds
a case for each row of the table in section 2, the late and dead bias of
R10, the three C1 cases, the C4 and C7 cases, en falling mid-count and
mid-shift, the stim arming cases of R7, and the model cases for a healthy
part, the 1 mA load and the retests. With the discharge path in the model,
the R5 retest 50 us after a first test finds the rail at 0.08 V, runs a
whole start-up and passes with a count of 54, where the case expects the
test to end at once with pass low. The retest on a rail 20 mV above the
rising trip after 200 ns of en low also fails, because the legs take about
0.2 V off the rail before the first settled sample, and it reads 3 with
pass high. Both cases stay in the bench as listed misses
(tests/cases/logic_misses.txt, signoff/pending). Neither is a hazard once
en has been low for the discharge time of section 1, and the tester's count
window of 30 to 130 rejects the short count of a retest that comes sooner.
A part whose discharge leg is open keeps its rail charged, and its retest
ends at the first settled sample with pass low (case
r18_open_leg_retest_model). The reset test
(benches/logic_reset.sv) runs on the RTL and on the synthesised gate
netlist and fails on any unknown or floating output.

On transistors, startup runs the test at 100 uA at every corner and prints
pass, done, the count read from sout on falling edges, and done_cycles,
the clock cycles from en to done.
