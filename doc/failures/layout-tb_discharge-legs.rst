Discharge legs drawn
====================

1. Failure
----------

The first layout of tb_discharge drew the rail leg as four turns of 60 um
(240 um, as in the schematic). ``signoff extract signoff/tb_discharge.toml``
refused it: "XRrail is res_high_po W=2.85 L=240 in the schematic and W=2.85
L=234.09 in the layout". The next ``signoff run signoff/tb_discharge.toml``
failed DRC on met1's least area (0.083 um2) at the unused lower gate pads of
the two 1.8 V driver devices.

2. Cause
--------

Magic's extraction counts each bend of a snake resistor as a number of
squares of its own. For the 2.85 um leg that comes to 5.9 um less than the
drawn turns, while the 0.69 um pump legs read 0.57 um more (380.57 um for
four turns of 95 um), inside the 1% that LVS allows. The kit's 1.8 V
devices draw a gate pad of 0.29 by 0.23 um, 0.067 um2.

3. Fix
------

The rail leg's turns are drawn 61.48 um long, which extracts as 240.01 um.
The pump legs keep their drawn length. The schematic now names the kit's
fixed-width resistor models (res_high_po_2p85 and res_high_po_0p69) that
Magic extracts. The two unused pads are grown to 0.29 by 0.30 um. The
configuration then ended in SIGNOFF PASS, with the leg discharge time at
59.4, 76.3 and 48.5 us at tt, ss and ff (discharge_leg bench, extracted,
the block alone into the macro's node loads).
