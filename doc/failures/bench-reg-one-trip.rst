Regulation bench with one trip at 0 uA
======================================

1. Failure
----------

In the CI run of commit 81b605d, with every block extracted, reg at ff and
0 uA gave no figure, so rail_min and rail_max had 5 values of 6 and the
spec check ended in ERROR. ngspice stopped with "argument out of range for
divide" on the efficiency line.

2. Cause
--------

After enable the pump lifted the rail from its 6.0 V preset to 6.114 V
before the comparator stopped it, and at 0 uA the rail then took until
63.9 us to sag to the falling trip (5.946 V). The 80 us run therefore held
one trip and no whole trip cycle. The cycle window was empty, its average
supply current was 0 A, and the efficiency line divided by it before the
guard that was meant to print nothing. The rail itself was regulated and
inside its limits for the whole run.

3. Fix
------

rail_min, rail_max and the ripple are judged from ready to the end of the
run and printed whenever the run has ready and one trip. The supply
current, efficiency and window, which need whole trip cycles, are
computed and printed only when the run holds two trips. Their rows are
read at 100 uA, where every corner holds many.
