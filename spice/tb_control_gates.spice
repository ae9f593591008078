* ----------------------------------------------------------------------------
* tb_control_gates.spice   controller view, kit cells at transistor level
* ----------------------------------------------------------------------------
.subckt tb_control clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd vss
xgates  clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd vss tb_ctrl
.ends tb_control
