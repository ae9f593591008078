Finger merge refused the extracted divider
==========================================

1. Failure
----------

``make extracted`` stopped on the first extraction of tb_divider with
``merge_fingers: cannot read 'X0 tap2 unit3_1 vss
sky130_fd_pr__res_high_po_1p41 l=665'``, and no merged netlist was written.

2. Cause
--------

Magic extracts a res_high_po strip as the kit's fixed-width model
sky130_fd_pr__res_high_po_1p41 and gives it only l. scripts/merge_fingers.tcl
asked every device for w and l before it looked at the kind of device, although
it passes resistors through unchanged.

3. Fix
------

The script now passes a three-terminal resistor through before it asks for a
size, and still refuses any other device without w and l. The known-answer
case in tests/cases/merge_fingers gained such a resistor, and ``make test``
passes its three cases. The merged divider holds the 22 strips and five MIM
elements (m = 8 each).
