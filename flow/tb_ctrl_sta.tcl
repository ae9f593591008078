# ----------------------------------------------------------------------------
# tb_ctrl_sta.tcl   routed tb_ctrl at one corner, in OpenROAD
# ----------------------------------------------------------------------------
# Run by flow/tb_ctrl.tcl, which reads the lines that start with "figure".
read_liberty $::env(TB_CTRL_LIB)
read_db      $::env(TB_CTRL_ODB)

# ============================================================================
# Parasitics
# ============================================================================
# The kit's own extraction rules for the corner, in place of the flow's
# nominal ones.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TB_CTRL_RULES)

# ============================================================================
# Constraints
# ============================================================================
set ::clock_tree_built 1
read_sdc $::env(TB_CTRL_SDC)
set_propagated_clock [all_clocks]

# The derate stands here as well, so no figure is ever printed without it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# A slack is only worth printing where every endpoint is constrained.
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    error "check_setup is not clean"
}

# ============================================================================
# Reports
# ============================================================================
report_checks -path_delay max -group_path_count 5 -fields {slew cap}
report_checks -path_delay min -group_path_count 5 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} { error "no $name path was timed" }
    puts "figure ${name}_slack_ns [format %.4f $slack]"
}

# ============================================================================
# Routing
# ============================================================================
puts "figure antenna_nets [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted [$net getName]"
        incr unrouted
    }
}
puts "figure unrouted_nets $unrouted"
