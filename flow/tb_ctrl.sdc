# ----------------------------------------------------------------------------
# tb_ctrl.sdc   clocks, port budgets and exceptions of tb_ctrl
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ============================================================================
# Clocks
# ============================================================================
# The pump gate and the sequencer gate pass clk, so ckg and test_clk are
# timed as clk through the kit's latch gates.
create_clock -name clk  -period 100 [get_ports clk]

# stim clocks the arming register alone. Its pulses come milliseconds apart,
# so the clk period is a safe bound.
create_clock -name stim -period 100 [get_ports stim]

# ============================================================================
# Drivers, loads and derates
# ============================================================================
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.050 [get_ports ckg]
set_load 0.020 [get_ports sink_on]
set_load 0.050 [get_ports {ready sout pass done}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Outputs
# ============================================================================
# The tester samples sout on the falling clock edge, and the other status
# outputs get the same half-cycle budget.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -clock_fall -max 10 [get_ports {ready sout pass done}]
set_output_delay {*}$outside -clock_fall -min -2 [get_ports {ready sout pass done}]

# Nothing in this block samples ckg or sink_on, so each gets a bound on its
# delay instead of a budget: ckg from the clk pin through the pump gate,
# sink_on from stim, en and the arming register.
set_max_delay 5 -ignore_clock_latency -to [get_ports ckg]
set_max_delay 2 -ignore_clock_latency -to [get_ports sink_on]

# ============================================================================
# Asynchronous inputs
# ============================================================================
# bias_ok, cmp and test land on synchronisers, and cmp on the pump gate too,
# whose latch holds GATE while clk is high. en clears every register, and its
# release is harmless in any cycle, because each register then either keeps
# its reset value or is the first stage of a synchroniser. These inputs
# therefore keep a bound on their delay and no hold check. The input delay
# only gives their paths a clock.
set asynchronous [get_ports {en bias_ok cmp test}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 2 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ready crosses into the stim domain at the arming register, which settles a
# stim edge that comes beside the rise of ready either way.
set_max_delay 2 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks stim]
set_false_path -hold -from [get_clocks clk] -to [get_clocks stim]
