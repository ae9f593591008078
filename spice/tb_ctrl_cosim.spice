* ----------------------------------------------------------------------------
* tb_ctrl_cosim.spice   tb_ctrl gate netlist simulated as logic
* ----------------------------------------------------------------------------
* The gate netlist of tb_ctrl runs in Icarus (build/logic/tb_ctrl_cosim.vvp,
* kit cell models with 0.3 ns a register). Every port is a kit cell at
* transistor level, so the analog blocks see a kit input load and a kit
* output edge, and the bridges only move logic levels inside the cell.

.subckt tb_ctrl_cosim clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd vss

* ============================================================================
* Inputs
* ============================================================================
* The kit buffer decides the threshold. The bridge reads its full-swing
* output, at mid-supply and with no delay of its own.
xin_clk      clk      vss vss vdd vdd clk_in      sky130_fd_sc_hd__buf_1
xin_en       en       vss vss vdd vdd en_in       sky130_fd_sc_hd__buf_1
xin_bias_ok  bias_ok  vss vss vdd vdd bias_ok_in  sky130_fd_sc_hd__buf_1
xin_cmp      cmp      vss vss vdd vdd cmp_in      sky130_fd_sc_hd__buf_1
xin_stim     stim     vss vss vdd vdd stim_in     sky130_fd_sc_hd__buf_1
xin_test     test     vss vss vdd vdd test_in     sky130_fd_sc_hd__buf_1

ain  [clk_in en_in bias_ok_in cmp_in stim_in test_in]
+    [clk_d en_d bias_ok_d cmp_d stim_d test_d]  ctrl_in
.model ctrl_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

* ============================================================================
* Logic
* ============================================================================
alogic  [clk_d en_d bias_ok_d cmp_d stim_d test_d]
+       [ckg_d ready_d sink_on_d sout_d pass_d done_d]  ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tb_ctrl_cosim.vvp"]

* ============================================================================
* Outputs
* ============================================================================
* A 100 ps ramp into a kit buffer, which drives the port with its own edge.
aout  [ckg_d ready_d sink_on_d sout_d pass_d done_d]
+     [ckg_out ready_out sink_on_out sout_out pass_out done_out]  ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

xout_ckg      ckg_out      vss vss vdd vdd ckg      sky130_fd_sc_hd__buf_1
xout_ready    ready_out    vss vss vdd vdd ready    sky130_fd_sc_hd__buf_1
xout_sink_on  sink_on_out  vss vss vdd vdd sink_on  sky130_fd_sc_hd__buf_1
xout_sout     sout_out     vss vss vdd vdd sout     sky130_fd_sc_hd__buf_1
xout_pass     pass_out     vss vss vdd vdd pass     sky130_fd_sc_hd__buf_1
xout_done     done_out     vss vss vdd vdd done     sky130_fd_sc_hd__buf_1

.ends tb_ctrl_cosim
