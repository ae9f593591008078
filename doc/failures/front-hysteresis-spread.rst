Hysteresis above 80 mV when hot
===============================

1. Failure
----------

While out is high the falling trip must sit 40 to 80 mV below the rising trip, referred to
the rail. With the hysteresis current taken from a 0.7 um wide device against tail units
2 um wide, trip (signoff/therapyboost.toml, schematic) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - hysteresis_mv
   * - ff, no mismatch
     - 83.7
   * - ss at 85 C, 20 samples
     - 78.8 to 88.8

2. Cause
--------

The offset that the hysteresis current sets is n Ut times a function of its ratio to the
tail, so it rises by 31% from 0 to 85 C. A narrow device also changes its ratio to the
wide tail units with process, which added about 40% more spread.

3. Fix
------

The tail is seven units of W 1.5 um and L 4 um, and the hysteresis device has the same L
and a width of 1.4 um, so the ratio (about 1/7) holds over process. The table below gives
the final figures from trip, schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - hysteresis_mv
   * - tt, no mismatch
     - 61.3
   * - ss, no mismatch
     - 56.7
   * - ff, no mismatch
     - 70.4
   * - ss at 0 C, 20 samples
     - 54.5 to 59.6
   * - ss at 85 C, 20 samples
     - 67.2 to 72.1
