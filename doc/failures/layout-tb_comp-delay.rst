Comparator delay on the extracted layout
========================================

1. Failure
----------

The first drawn tb_comp missed its row, a delay under 40 ns at 10 mV
overdrive (comp_delay bench, ``signoff run signoff/tb_comp.toml``). The input
pair and the load were then each drawn as two rows, A B over B A. The same
bench on the schematic, with the estimated wire loads C1 and C2 taken out,
gave 25.5 ns at tt and 32.5 ns at ff (``signoff sim signoff/tb_comp.toml
comp_delay --corner tt,ff --schematic``). The table below gives the slower
of the rising and falling steps on the extraction.

==========================================  ========  ========  ========
Layout                                      ss (ns)   tt (ns)   ff (ns)
==========================================  ========  ========  ========
quads in two rows, gain stage spread         47.5      53.3      69.0
==========================================  ========  ========  ========

2. Cause
--------

stage1 carried 17.6 fF of wiring and stage2 17.2 fF, against 3 fF estimated
for stage1 and none for stage2. stage1 ran about 31 um from the lower pair
row to the upper load row, because each net of a two-row quad touches both
rows. stage2 ran 42 um of m3 beside the out and idle trunks from M10 in the
bottom row to M11 at the top. The rising step is the slower one: stage1 is
charged by the difference current of the pair, and stage2 is then pulled
down by M10, one tail-sized unit of about 1.1 uA. Runs with the wiring
capacitors of one net taken out of an intermediate extraction (stage2
already at 5.2 fF) gave 38.0 ns at ff without those of stage1, 50.7 ns
without stage2 and 52.7 ns without diode, against 56.8 ns with all of them.
Both slow nodes cost about 1.2 ns a fF at ff.

3. Fix
------

Both quads are drawn as one row, A B B A, which the common centroid allows.
stage1 is then the middle strip of each row and runs 10 um of m3 between
them, straight to the gate of M9 above the load. The gain stage, output
inverter and hysteresis sit in a ring of their own above the load, around
one stage2 trunk of 9 um, and the out, hold and idle tracks stay clear of
it. Gate contacts that no wire reaches are left out of the devices on
stage1, stage2 and diode. This brought stage1 to 5.8 fF and stage2 to
4.2 fF, and the delay to 41.1 ns at ff, still over the limit.

The tail therefore has eight units of W 1.5 L 4 instead of seven, which
speeds stage1 in proportion. M7 stays one unit, so the hysteresis falls by
an eighth. The table below gives the final figures on the extraction
(``signoff run signoff/tb_comp.toml``, the bench's own bias of 1.5 uA into a
W 2 L 4 diode).

======  ==========  ===========  ============  ===========  ==========
Corner  delay (ns)  rising (ns)  falling (ns)  offset (mV)  hyst. (mV)
======  ==========  ===========  ============  ===========  ==========
tt      29.9        29.9         27.2          0.99         10.7
ss      28.7        23.7         28.7          0.90         9.9
ff      38.3        38.3         25.3          1.66         12.2
======  ==========  ===========  ============  ===========  ==========

With tb_bias in place of the bench's source (front_comp, runs/front.toml,
extracted comparator) the supply current is 21.9 uA at ff against 25 uA,
and the rising delay 32.6 ns, because tb_bias gives a unit 1.42 uA at ff
against the bench's 1.13 uA.
