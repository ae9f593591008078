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
for at least 7.5 ms (five rail time constants) before a test starts, so that
the count starts from a discharged rail.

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

3. Status
=========

The sequencer is not built yet. sout, pass and done are driven low by
tb_ctrl until it is, and the row test_pass stays on the pending list.
