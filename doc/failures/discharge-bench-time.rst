Discharge bench time-out with the clock running
===============================================

1. Failure
----------

The first whole-macro discharge run from regulation at tt (``signoff sim
signoff/therapyboost.toml discharge --corner tt --at voc=0``, extracted
core, schematic blocks, logic at transistor level) had not finished after
the bench's 30 minutes and was voided. It simulates 3 us before en falls
and 110 us after.

2. Cause
--------

The bench clock ran on through the whole discharge. Every edge forces small
steps through the kit cells of tb_ctrl, which dominate a whole-macro run,
although with en low the logic is held in reset and ckg stays low.

3. Fix
------

The discharge bench stops its clock 1 us after en falls (the clock source's
pulse count is set from en_fall in the deck's control block). Nothing the
discharge depends on sees the clock while en is low. The run from the
open-circuit voltage at tt then took 2.5 minutes and agreed with the
block-level deck, whose clock is stopped throughout, within 0.4 us on every
discharge time (42.66 against 42.94 us for the rail, ``signoff sim
runs/discharge.toml discharge_block --corner tt --at voc=1 --at
layer=1.48``).
