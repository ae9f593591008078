# ----------------------------------------------------------------------------
# tb_ctrl.tcl   stock OpenROAD flow of tb_ctrl, with its routed figures
# ----------------------------------------------------------------------------
# Run from the project root as: tclsh flow/tb_ctrl.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
foreach {name value} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { set ::env($name) $value }
}
# abc hangs where TMPDIR is long.
set ::env(TMPDIR) /tmp

set work    $root/build/flow
set results $work/results/sky130hd/tb_ctrl/base
set reports $work/reports/sky130hd/tb_ctrl/base
set rules   $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc fail {message} {
    puts stderr "tb_ctrl flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing [file tail $path]" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ============================================================================
# Flow
# ============================================================================
# Make does not see a changed SDC or configuration, so every run starts clean.
file delete -force $work
file mkdir $work
set make [list make -C $work -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work finish]
if {[catch {exec {*}$make >& $work/flow.log}]} {
    fail "the flow stopped, see build/flow/flow.log"
}

# ============================================================================
# Router violations
# ============================================================================
set drc [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]

# ============================================================================
# Timing, one corner at a time
# ============================================================================
set ::env(TB_CTRL_ODB) $results/6_final.odb
set ::env(TB_CTRL_SDC) $root/flow/tb_ctrl.sdc
set figures [dict create]
foreach {corner lib rc} {
    slow ss_100C_1v60 max
    fast ff_n40C_1v95 min
} {
    set ::env(TB_CTRL_LIB)   $lib_dir/sky130_fd_sc_hd__$lib.lib
    set ::env(TB_CTRL_RULES) $rules.$rc.calibre
    set log $work/sta_$corner.log
    if {[catch {exec openroad -no_init -exit $root/flow/tb_ctrl_sta.tcl >& $log}]} {
        fail "timing at the $corner corner stopped, see build/flow/[file tail $log]"
    }
    foreach name {setup_slack_ns hold_slack_ns antenna_nets unrouted_nets} {
        if {![regexp -line "^figure $name (\\S+)$" [read_text $log] -> value]
                || ![string is double -strict $value]} {
            fail "no $name in build/flow/[file tail $log]"
        }
        dict lappend figures $name $value
    }
}

# ============================================================================
# Figures
# ============================================================================
set antennas   [tcl::mathfunc::max {*}[dict get $figures antenna_nets]]
set unrouted   [tcl::mathfunc::max {*}[dict get $figures unrouted_nets]]
puts "violations = [expr {$drc + $antennas + $unrouted}]"
puts "setup_slack_ns = [tcl::mathfunc::min {*}[dict get $figures setup_slack_ns]]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}[dict get $figures hold_slack_ns]]"
