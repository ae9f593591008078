# ----------------------------------------------------------------------------
# logic.tcl   logic bench and reset test of tb_ctrl in Icarus
# ----------------------------------------------------------------------------
# Run from the project root: tclsh benches/logic.tcl

set root    [pwd]
set rtl     $root/rtl/tb_ctrl.sv
set netlist $root/build/logic/tb_ctrl.v
set model   $root/model/therapyboost_model.sv
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells   $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set kit     [list $cells/primitives.v $cells/sky130_fd_sc_hd.v]
set flags   [list -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work $root/build/logic-bench
}

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# ============================================================================
# Inputs
# ============================================================================
foreach file [list $rtl $root/benches/logic_bench.sv $root/benches/logic_reset.sv $model {*}$kit] {
    if {![file readable $file]} {
        stop "$file is missing"
    }
}

file mkdir $work

# The netlist's own rule makes the SPICE view, so make is forced where the
# Verilog view alone is missing or stale.
proc netlist_stale {} {
    global netlist rtl
    expr {![file exists $netlist] || [file mtime $netlist] < [file mtime $rtl]}
}

if {[netlist_stale]} {
    set ::env(TMPDIR) /tmp
    if {[catch {exec make -B logic > $work/make.log 2>@1}]} {
        stop "make logic failed, see $work/make.log"
    }
    if {[netlist_stale]} {
        stop "make logic left no fresh $netlist"
    }
}

# ============================================================================
# Compile and run
# ============================================================================
# A run counts only when its last line gives a total that agrees with its
# own PASS and FAIL lines.
proc simulate {name top sources} {
    global flags kit work

    if {[catch {exec iverilog {*}$flags -s $top -o $work/$name.vvp {*}$sources {*}$kit \
                     > $work/$name.compile.log 2>@1}]} {
        stop "$name does not compile, see $work/$name.compile.log"
    }
    if {[catch {exec vvp -n $work/$name.vvp > $work/$name.log 2>@1}]} {
        stop "$name stopped, see $work/$name.log"
    }

    set passed  [list]
    set failed  [list]
    set total   -1
    set handle  [open $work/$name.log]
    foreach line [split [read $handle] \n] {
        if {[regexp {^PASS (\S+)$} $line -> case]} {
            lappend passed $case
        } elseif {[regexp {^FAIL (\S+?):(.*)$} $line -> case why]} {
            lappend failed [list $case $why]
        } elseif {[regexp {^\S+ done: (\d+) \S+, (\d+) failed$} $line -> total count]} {
            break
        }
    }
    close $handle

    if {$total < 0} {
        stop "$name did not reach its last line, see $work/$name.log"
    }
    if {$total != [llength $passed] + [llength $failed] || $count != [llength $failed]} {
        stop "$name gives $total cases and $count failed, its lines [llength $passed] and [llength $failed]"
    }
    return [list $passed $failed]
}

cd $work

set runs [list \
    logic_bench     logic_bench [list $root/benches/logic_bench.sv $model $rtl] \
    logic_reset_rtl logic_reset [list $root/benches/logic_reset.sv $rtl] \
    logic_reset_gl  logic_reset [list $root/benches/logic_reset.sv $netlist]]

set passes [list]
set misses [list]
foreach {name top sources} $runs {
    lassign [simulate $name $top $sources] passed failed
    foreach case $passed {
        lappend passes "$name $case"
    }
    foreach miss $failed {
        lappend misses [list $name {*}$miss]
    }
}

# ============================================================================
# Listed misses
# ============================================================================
# A case that fails for a reason the design cannot change stays in the bench
# and is listed with that reason. A listed case that passes again counts as a
# failure, so the list is kept short.
set listed [dict create]
set handle [open $root/tests/cases/logic_misses.txt]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> name case reason]} {
        stop "unreadable line in tests/cases/logic_misses.txt: $line"
    }
    dict set listed "$name $case" $reason
}
close $handle

set failures      0
set listed_misses 0
set failing       [list]
foreach miss $misses {
    lassign $miss name case why
    lappend failing "$name $case"
    if {[dict exists $listed "$name $case"]} {
        puts "MISS $name $case (listed: [dict get $listed "$name $case"]):$why"
        incr listed_misses
    } else {
        puts "FAIL $name $case:$why"
        incr failures
    }
}
dict for {key reason} $listed {
    if {$key in $passes} {
        puts "FAIL $key: listed as a miss but passes"
        incr failures
    } elseif {$key ni $failing} {
        stop "listed miss $key is no case of the benches"
    }
}

# ============================================================================
# Figures
# ============================================================================
puts "listed_misses = $listed_misses"
puts "failures = $failures"
