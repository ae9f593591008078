# ----------------------------------------------------------------------------
# junction_probes.tcl   junction current probes of the pump switches
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/junction_probes.tcl PREFIX NETLIST DECK OUT_DECK SUM_CTL
#
# Run by a deck's .control block (shell) before its transient, in the run
# folder, on the netlist that signoff wrote there. The device names of the
# core differ between the schematic and the extraction, and change whenever
# the layout is extracted again, so they are read here and not written into
# the bench. OUT_DECK is DECK without its .control block and with a .save of
# the drain and source junction currents of every g5v0d10v5 switch. The deck
# sources it and runs that circuit, because ngspice's control-mode save
# drops such device parameters without a word. SUM_CTL adds them up by
# junction, named by the net on each side in the sense of forward current.

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh junction_probes.tcl PREFIX NETLIST DECK OUT_DECK SUM_CTL"
    exit 2
}
lassign $argv prefix netlist deck_path out_path sum_path

# ============================================================================
# Netlist as whole lines
# ============================================================================
set handle [open $netlist]
set lines {}
foreach line [split [read $handle] "\n"] {
    if {[string match {+*} $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

set subckts [dict create]
set name ""
foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt"} {
        set name [lindex $words 1]
        dict set subckts $name ports [lrange $words 2 end]
        dict set subckts $name body {}
    } elseif {[lindex $words 0] eq ".ends"} {
        set name ""
    } elseif {$name ne "" && [string match {x*} [lindex $words 0]]} {
        dict with subckts $name { lappend body $words }
    }
}
if {![dict exists $subckts tb_pump_core]} {
    puts stderr "junction_probes: no tb_pump_core in $netlist"
    exit 1
}

# ============================================================================
# Switches of the core, flattened
# ============================================================================
# An instance line: name, nodes, model, then key=value parameters.
proc split_instance {words} {
    set nodes {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { break }
        lappend nodes $word
    }
    set model [lindex $nodes end]
    return [list [lindex $words 0] [lrange $nodes 0 end-1] $model]
}

set devices {}
proc walk {cell path map} {
    global subckts devices
    foreach words [dict get $subckts $cell body] {
        lassign [split_instance $words] instance nodes model
        set nets {}
        foreach node $nodes {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : $node}]
        }
        if {[regexp {^sky130_fd_pr__([np])fet_g5v0d10v5$} $model -> kind]} {
            lappend devices [list $path.$instance.m$model $kind {*}$nets]
        } elseif {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            walk $model $path.$instance $inner
        }
    }
}
set top [dict create]
foreach port [dict get $subckts tb_pump_core ports] {
    dict set top $port $port
}
walk tb_pump_core $prefix $top
if {[llength $devices] == 0} {
    puts stderr "junction_probes: no g5v0d10v5 switch in tb_pump_core"
    exit 1
}

# ============================================================================
# Junctions
# ============================================================================
# ibd and ibs are positive in the forward sense for both kinds. A diffusion
# on its own bulk net is shorted and left out.
set junctions [dict create]
foreach device $devices {
    lassign $device path kind drain gate source bulk
    foreach {diffusion terminal} [list $drain ibd $source ibs] {
        if {$diffusion eq $bulk} { continue }
        if {$kind eq "p"} {
            set key ${diffusion}_${bulk}
        } else {
            set key ${bulk}_${diffusion}
        }
        dict lappend junctions $key "@m.$path\[$terminal\]"
        dict set kinds $key $kind
    }
}

# ============================================================================
# Deck with the probes
# ============================================================================
set handle [open $deck_path]
set deck [split [read $handle] "\n"]
close $handle
set kept {}
set control 0
foreach line $deck {
    set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
    if {$word eq ".control"} { set control 1 }
    if {!$control && $word ne ".end"} { lappend kept $line }
    if {$word eq ".endc"} { set control 0 }
}
if {$control} {
    puts stderr "junction_probes: $deck_path has no .endc"
    exit 1
}
set handle [open $out_path w]
puts $handle [join $kept "\n"]
foreach key [lsort [dict keys $junctions]] {
    puts $handle ".save [join [dict get $junctions $key] { }]"
}
puts $handle ".end"
close $handle

set handle [open $sum_path w]
puts $handle "* junction currents by junction, written by scripts/junction_probes.tcl"
puts $handle ".control"
set pplus {}
foreach key [lsort [dict keys $junctions]] {
    puts $handle "let i_$key = [join [dict get $junctions $key] { + }]"
    if {[dict get $kinds $key] eq "p"} { lappend pplus $key }
}
puts $handle "set junctions = ( [lsort [dict keys $junctions]] )"
puts $handle "set pplus_junctions = ( $pplus )"
puts $handle "let junction_devices = [llength $devices]"
puts $handle ".endc"
close $handle
