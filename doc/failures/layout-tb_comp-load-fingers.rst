Load fingers drawn at the full device width
===========================================

1. Failure
----------

The first extraction of tb_comp did not match its schematic
(``signoff extract signoff/tb_comp.toml tb_comp``): XM5 and XM6 were
pfet_01v8_lvt W 8 L 4 in the schematic and W 16 L 4 in the layout.

2. Cause
--------

The load quad splits each device into two equal fingers, and each finger
was drawn with the W of the whole device. The input pair was right, with
two fingers of W 8 for W 16.

3. Fix
------

The load fingers are W 4, two to a device, and its dummies likewise. The
match then passes, and LVS merges each pair of fingers into one device of
W 8.
