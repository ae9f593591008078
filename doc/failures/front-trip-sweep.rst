Trip bench on the wrong branch of the hysteresis
================================================

1. Failure
----------

The first trip bench swept vhv with .dc, upward from 5.7 V and then downward. At tt
without mismatch it printed a rising trip of 5.9328 V and a falling trip of 5.9997 V, the
wrong way round, so the hysteresis read as -67 mV.

2. Cause
--------

signoff runs ngspice with ngbehavior=hsa. In that mode .dc solves every point afresh
instead of starting from the previous one, and 336 of the 2400 points fell back to gmin
stepping. Inside the hysteresis both states are solutions, so a sweep can land on either
branch. Outside signoff the same deck gave 6.0002 V and 5.9288 V.

3. Fix
------

trip now ramps vhv slowly in a transient (5.80 to 6.20 V and back, 10 mV/us), which keeps
the comparator's state. At that rate the rail moves 0.3 mV during a 30 ns decision, so the
ramp adds under 0.5 mV to the trip. The deck gives no figure if out is already high
before the ramp.

The table below compares the two benches at tt, schematic, without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - rise_v
     - hysteresis_mv
   * - .dc sweep
     - 5.9328 V
     - -67
   * - transient ramp
     - 6.0051 V
     - 61.3

An earlier comparator cut also gave no figure for 1 of 20 samples at ss and 0 C. Its run
folder was overwritten before the cause was read, so that case is unexplained. The final
design gives a figure for 20 of 20 samples at both temperatures.
