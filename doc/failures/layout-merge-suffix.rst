Finger merge stopped on a scale suffix
======================================

1. Failure
----------

``make extracted`` stopped on the first extraction of tb_sink in
scripts/merge_fingers.tcl with "can't use non-numeric string as operand
of +".

2. Cause
--------

Magic writes large values with a SPICE scale suffix. The two shorted
dummies of the mirror row share one vss diffusion node with every source
of the row, and Magic gave that node's whole perimeter to one dummy as
ps=1.11178k, which the merge read as a plain number.

3. Fix
------

The merge reads areas and perimeters with the suffixes t, g, meg, k, m,
u, n, p and f, and stops on any other text as before. The case
tests/cases/merge_fingers/suffix.spice holds a perimeter written 1.5k.
