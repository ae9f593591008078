False ready from a stale comparator sample
==========================================

1. Failure
----------

The first tb_ctrl set ready on the first synchronised cmp high after the
pump's release, two clocks after bias_ok. The review of the changed plan
worked a case in which bias_ok rises 20 ns before a clock edge: the
comparator, biased only from that moment, still shows its unbiased "stop"
when trip_sync samples it, so ready rises with the rail near vdd and the next
stim draws a pulse from an uncharged rail. This was found by reading the RTL,
not in a simulation.

2. Cause
--------

The comparator reads "stop" while unbiased, which keeps the pump safe, but
the same level also looks like a trip to any logic that samples it too soon
after the bias starts.

3. Fix
------

The release synchroniser has two more stages. The pump is still released
two clocks after en and bias_ok, and its gate reads the live cmp. ready
accepts a synchronised cmp only from the fourth stage, so the first trusted
sample is taken at least 200 ns after bias_ok, well after the comparator's
bias has settled (``make r4`` runs biasstart, which gives 0.055 to 0.089 us
to 90% of the final current at ss and ff, schematic). The sequencer will take its trips from the same stage.
