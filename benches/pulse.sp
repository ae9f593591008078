* ----------------------------------------------------------------------------
* pulse.sp   full-scale pulse, controller simulated as logic
* ----------------------------------------------------------------------------
* The charge depends on the sink's switching alone, so tb_ctrl runs as
* logic. reg and startup keep its kit cells at transistor level.
.include ../spice/tb_control_logic.spice
.include pulse.inc

* Gear and a tight truncation error protect the kit's flip-flops at
* transistor level. None is left here, and the trapezoidal rule runs the
* pulse in two thirds of the time with the same charge.
.option method=trap
.end
