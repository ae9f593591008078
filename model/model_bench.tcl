# ----------------------------------------------------------------------------
# model_bench.tcl   block runs, transistor start-up and the model
# ----------------------------------------------------------------------------
# Run by signoff as the command of bench model, from the project's root.

set root   [pwd]
set dir    $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set cells  $env(SIGNOFF_NETLIST)
set kit    [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc figure_lines {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z_0-9]+) = ([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc need {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$where gave no $name"
        }
    }
}

# ============================================================================
# Decks
# ============================================================================
# A deck is written out whole, with the header and the cells of this run in
# place of the project's own copies: includes are read in, $ROOT is the
# project's root, and a subcircuit that the cells define is dropped, as
# signoff does for its own decks.
proc subcircuits {path} {
    set names [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            dict set names [string tolower $name] 1
        }
    }
    return $names
}

proc flatten {path defined} {
    set lines {}
    set skipping 0
    foreach line [split [slurp $path] "\n"] {
        set line [string map [list {$ROOT} $::root] $line]
        if {$skipping} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [dict exists $defined [string tolower $name]]} {
            set skipping 1
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file join [file dirname $path] $included]
            if {![file readable $included]} {
                fail "$path includes $included, which cannot be read"
            }
            lappend lines "* $line"
            lappend lines {*}[flatten $included $defined]
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc write_deck {name source} {
    set body  [flatten [file join $::root $source] [subcircuits $::cells]]
    set title [lindex [split [slurp [file join $::root $source]] "\n"] 0]
    set handle [open [file join $::dir $name.sp] w]
    puts $handle $title
    puts $handle ".include $::header"
    puts $handle ".include $::cells"
    puts $handle [join [lrange $body 1 end] "\n"]
    close $handle
}

# Every run must end cleanly and print its figures. An ngspice error line
# voids the run even where ngspice exits 0.
proc run_deck {name source names} {
    write_deck $name $source
    set log [file join $::dir $name.log]
    if {[catch {exec ngspice -b $name.sp >& $log}]} {
        fail "ngspice failed on $name (see $log)"
    }
    set text [slurp $log]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error} $line]} {
            fail "$name: $line"
        }
    }
    set figures [figure_lines $text]
    need $figures $names $name
    return $figures
}

# ============================================================================
# Model runs
# ============================================================================
proc run_model {name case load parameters names} {
    set binary [file join $::dir $name.vvp]
    set log    [file join $::dir $name.log]
    set defines {}
    foreach {key value} [dict merge $parameters [dict create ILOAD $load]] {
        lappend defines -Pmodel_cases.$key=$value
    }
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$defines -o $binary \
            [file join $::root model model_cases.sv] \
            [file join $::root model therapyboost_model.sv] \
            [file join $::root rtl tb_ctrl.sv] \
            [file join $::kit primitives.v] [file join $::kit sky130_fd_sc_hd.v] >& $log.compile}]} {
        fail "iverilog failed on $name (see $log.compile)"
    }
    if {[catch {exec vvp -n $binary +case=$case +data=$::dir >& $log}]} {
        fail "vvp failed on $name (see $log)"
    }
    set figures [figure_lines [slurp $log]]
    need $figures $names $name
    return $figures
}

# ============================================================================
# Simulator start-up
# ============================================================================
# The same settings as signoff's own runs, one thread each. The header
# carries the project's [spice] options (method=gear).
cd $dir
set spiceinit [open .spiceinit w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $spiceinit

# ============================================================================
# Transistor runs
# ============================================================================
set started [clock seconds]
set pump [run_deck pump benches/pump_core.sp {voc_v rout_kohm clamp_ma}]
set limit [run_deck pump_limit model/pump_block.sp {limit_ma pump_cap_pf rest_v}]
set rail [run_deck rail model/rail_cap.sp {rail_pf rail_idle_ua discharge_kohm}]
set front [run_deck front model/front_block.sp {
    trip_rise_v trip_fall_v delay_rise_ns delay_fall_ns bias_ok_us cmp_wake_us
    divider_mohm divider_ratio}]
set blocks_done [clock seconds]
set startup [run_deck startup model/startup_block.sp {t_trip_us trip_rail_v bias_ok_us}]
set transistor_done [clock seconds]

# ============================================================================
# Model parameters
# ============================================================================
# ROUT is taken where the pump works in regulation, from its current into
# the 6.0 V clamp, and the pump_core bench's own figure at 100 uA is printed
# beside it. The rail's idle current beyond the divider's is its leakage.
set voc [dict get $pump voc_v]
set divider [expr {[dict get $front divider_mohm] * 1e6}]
set leak [expr {[dict get $rail rail_idle_ua] * 1e-6 - 6.0 / $divider}]
if {$leak <= 0.0} {
    fail "the rail's idle current at 6.0 V is no more than the divider's"
}
set parameters [dict create \
    VOC           $voc \
    ROUT          [expr {($voc - 6.0) / ([dict get $pump clamp_ma] * 1e-3)}] \
    I_LIMIT       [expr {[dict get $limit limit_ma] * 1e-3}] \
    C_PUMP        [expr {[dict get $limit pump_cap_pf] * 1e-12}] \
    V_REST        [dict get $limit rest_v] \
    C_RAIL        [expr {[dict get $rail rail_pf] * 1e-12}] \
    TRIP_RISE     [dict get $front trip_rise_v] \
    TRIP_FALL     [dict get $front trip_fall_v] \
    CMP_DELAY     [expr {[dict get $front delay_rise_ns] * 1e-9}] \
    BIAS_DELAY    [expr {[dict get $front bias_ok_us] * 1e-6}] \
    R_DIVIDER     $divider \
    DIVIDER_RATIO [dict get $front divider_ratio] \
    R_LEAK        [expr {6.0 / $leak}] \
    R_DISCHARGE   [expr {[dict get $rail discharge_kohm] * 1e3}]]

# ============================================================================
# Model runs
# ============================================================================
set startup_model [run_model model_startup startup 100e-6 $parameters \
    {t_trip_us t_ready_us trip_rail_v done pass count}]
set load_model [run_model model_1ma load 1e-3 $parameters {done pass count rail_v}]
set retest_model [run_model model_retest retest 0 $parameters \
    {first_done first_pass retest_rail_v retest_done retest_pass retest_count}]
set train_model [run_model model_train train 0 $parameters \
    {train_min1_v train_min2_v train_min3_v train_min4_v train_min5_v}]
set model_done [clock seconds]

# ============================================================================
# Figures
# ============================================================================
proc show {name value} {
    puts "$name = [format %.6g $value]"
}

set t_transistor [dict get $startup t_trip_us]
set t_model      [dict get $startup_model t_trip_us]

show voc_v              $voc
show rout_ohm           [dict get $parameters ROUT]
show rout_100ua_ohm     [expr {[dict get $pump rout_kohm] * 1e3}]
show pump_limit_ma      [dict get $limit limit_ma]
show pump_cap_pf        [dict get $limit pump_cap_pf]
show pump_rest_v        [dict get $limit rest_v]
show rail_pf            [dict get $rail rail_pf]
show rail_idle_ua       [dict get $rail rail_idle_ua]
show discharge_kohm     [dict get $rail discharge_kohm]
show trip_rise_v        [dict get $front trip_rise_v]
show trip_fall_v        [dict get $front trip_fall_v]
show cmp_delay_ns       [dict get $front delay_rise_ns]
show cmp_delay_fall_ns  [dict get $front delay_fall_ns]
show bias_delay_us      [dict get $front bias_ok_us]
show cmp_wake_us        [dict get $front cmp_wake_us]
show divider_mohm       [dict get $front divider_mohm]
show divider_ratio      [dict get $front divider_ratio]

show t_trip_transistor_us   $t_transistor
show trip_rail_transistor_v [dict get $startup trip_rail_v]
show t_trip_model_us        $t_model
show t_ready_model_us       [dict get $startup_model t_ready_us]
show trip_rail_model_v      [dict get $startup_model trip_rail_v]
show trip_error_pct         [expr {abs($t_model - $t_transistor) / $t_transistor * 100.0}]
show trip_v                 [dict get $parameters TRIP_RISE]

# pass is read only once done has risen
foreach {prefix figures} [list 100ua $startup_model 1ma $load_model] {
    if {[dict get $figures done] != 1} {
        fail "the model's production test at $prefix never raised done"
    }
    show count_$prefix [dict get $figures count]
    show pass_$prefix  [dict get $figures pass]
}
show rail_1ma_v [dict get $load_model rail_v]

if {[dict get $retest_model first_done] != 1 || [dict get $retest_model retest_done] != 1} {
    fail "the model's retest never raised done"
}
show retest_first_pass [dict get $retest_model first_pass]
show retest_rail_v     [dict get $retest_model retest_rail_v]
show retest_count      [dict get $retest_model retest_count]
show retest_pass       [dict get $retest_model retest_pass]

foreach pulse {1 2 3 4 5} {
    foreach name [list train_min${pulse}_v train_recovery${pulse}_us \
            train_charge${pulse}_nc train_elec_min${pulse}_v] {
        if {[dict exists $train_model $name]} {
            show $name [dict get $train_model $name]
        } else {
            puts "model: the train gave no $name"
        }
    }
}

puts [format "model: block runs %d s, transistor start-up %d s, model %d s" \
    [expr {$blocks_done - $started}] [expr {$transistor_done - $blocks_done}] \
    [expr {$model_done - $transistor_done}]]
exit 0
