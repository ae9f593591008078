* ----------------------------------------------------------------------------
* pulse_gates.sp   full-scale pulse, controller at transistor level
* ----------------------------------------------------------------------------
.include ../spice/tb_control_gates.spice
.include pulse.inc
.end
