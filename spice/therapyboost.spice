* ----------------------------------------------------------------------------
* therapyboost.spice   TherapyBoost macro, blocks and rail capacitor
* ----------------------------------------------------------------------------
.include tb_pump_core.spice

* The controller's view is the deck's choice: tb_control_gates.spice keeps
* tb_ctrl's kit cells at transistor level, tb_control_logic.spice simulates
* its gate netlist as logic. ngspice's .if cannot choose it here, because a
* deck with .if keeps every kit model, and the kit's unused capacitor models
* then name parameters that no corner defines.

.subckt therapyboost vdd vss en clk vref istim stim test vhv elec ready sout pass done

* ============================================================================
* Logic
* ============================================================================
xctrl   clk en bias_ok cmp stim test ckg ready sink_on sout pass done vdd vss tb_control

* ============================================================================
* Pump and regulation loop
* ============================================================================
xcore   vdd vss ckg vhv pump1 pump2 pump3 tb_pump_core
xdiv    vhv fb vss tb_divider
xbias   en nbias bias_ok vdd vss tb_bias
xcomp   fb vref nbias cmp vdd vss tb_comp

* ============================================================================
* Stimulation sink
* ============================================================================
xsink   istim elec sink_on vdd vss tb_sink

* ============================================================================
* Discharge while disabled
* ============================================================================
xdis    en vhv pump1 pump2 pump3 elec vdd vss tb_discharge

* ============================================================================
* Rail capacitor
* ============================================================================
xrail   vhv mid vss tb_railcap

* ============================================================================
* Estimated wire loads
* ============================================================================
cw_ckg      ckg      vss  40f
cw_cmp      cmp      vss  10f
cw_fb       fb       vss  15f
cw_nbias    nbias    vss  15f
cw_bias_ok  bias_ok  vss  10f
cw_sink_on  sink_on  vss  10f
cw_vhv      vhv      vss  200f
cw_elec     elec     vss  100f

.ends therapyboost
