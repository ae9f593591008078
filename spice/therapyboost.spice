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
* Two 1 nF layers in series give 500 pF with no more than half the rail
* across either plate pair. Each layer is eight 125 pF blocks.
xrail_top1  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top2  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top3  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top4  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top5  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top6  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top7  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_top8  vhv  mid  sky130_fd_pr__cap_mim_m3_2 w=250 l=250
xrail_bot1  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot2  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot3  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot4  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot5  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot6  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot7  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250
xrail_bot8  mid  vss  sky130_fd_pr__cap_mim_m3_1 w=250 l=250

* Mid-plate bleeder, about 20 MOhm a side (0.15 uA from a 6 V rail)
xbleed_top  vhv  mid  vss  sky130_fd_pr__res_high_po w=0.35 l=20000
xbleed_bot  mid  vss  vss  sky130_fd_pr__res_high_po w=0.35 l=20000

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
