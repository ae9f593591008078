Comparison in a let taken as a file redirect
============================================

1. Failure
----------

startup printed pass = 1.8 once the sequencer raised pass, where the row
test_pass expects 1. Each earlier startup run had left an empty file named
0.9 in its run folder. front_comp's supply_ua, meant as the larger of its
two supply readings, always took the first one.

2. Cause
--------

ngspice's command parser reads ``>`` in a let as output redirection. ``let
pass = v(pass)[...] > 0.9`` therefore set pass to the pin voltage and wrote
the empty file 0.9, and ``(supply_low > supply_high ? ...)`` redirected to
a file named supply_high. A test deck gave 2e6 for ``1e6*(x > y ? x : y)``
with x = 2 and y = 3. ``if`` and ``while`` conditions are not affected.

3. Fix
------

Comparisons in let use ``gt``. startup prints pass and done with echo from
vectors of their own names (pass_high, done_high), because a vector named
pass is the pin's voltage. front_comp rerun with the fix (``signoff sim
runs/front.toml front_comp --corner tt,ss,ff --samples 0``, schematic)
gives the same supply_ua as before (14.5, 11.0 and 20.6 uA), because the
first reading, with the output low, is the larger at every corner.
