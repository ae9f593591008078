* ----------------------------------------------------------------------------
* tb_control_logic.spice   controller view, gate netlist as logic
* ----------------------------------------------------------------------------
.include tb_ctrl_cosim.spice

.subckt tb_control clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd vss
xlogic  clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd vss tb_ctrl_cosim
.ends tb_control
