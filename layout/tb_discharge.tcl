# ----------------------------------------------------------------------------
# tb_discharge.tcl   layout of the discharge legs and elec switch
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_discharge.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um; switches in a row on y = 0, each leg's resistor standing above its
# switch with both terminals at its foot
set leg_x      {0.0 14.0 24.0 34.0}  ;# rail, pump1, pump2, pump3
set elec_x     44.0
set side_x     50.0
set inv_p_x    -20.0
set inv_n_x    -16.0
set res_foot   12.0      ;# lowest edge of every resistor cell

# Rows
set y_leg      6.0       ;# met2 from a resistor's lower end to its switch
set y_port     8.0       ;# vhv on met3; pump1 to pump3 on met2 stubs
set y_drain    5.0       ;# met2 joining the elec switch's outer strips
set y_clamp   -5.0       ;# met2 joining the elec switch's middle strips
set y_gate    -8.0       ;# met2 carrying disabled
set y_vss    -11.0       ;# met1 carrying vss
set y_en       4.0       ;# met1 carrying en

# ============================================================================
# Drawing helpers
# ============================================================================
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
               [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc contact {cut lower lower_margin upper upper_margin x y size} {
    set h [expr {$size / 2.0}]
    rect $lower [expr {$x - $h - $lower_margin}] [expr {$y - $h - $lower_margin}] \
                [expr {$x + $h + $lower_margin}] [expr {$y + $h + $lower_margin}]
    rect $upper [expr {$x - $h - $upper_margin}] [expr {$y - $h - $upper_margin}] \
                [expr {$x + $h + $upper_margin}] [expr {$y + $h + $upper_margin}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc mcon {x y} { contact mcon li 0.0 m1 0.06 $x $y 0.17 }
proc via1 {x y} { contact via1 m1 0.03 m2 0.03 $x $y 0.26 }
proc via2 {x y} { contact via2 m2 0.045 m3 0.025 $x $y 0.28 }

# Vertical and horizontal wires of one width, centred on a line
proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc label_at {text layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
               [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $text c $layer
}

proc device {name gen args} {
    set params [dict merge [sky130::${gen}_defaults] $args]
    set params [sky130::${gen}_check $params]
    load $name
    box values 0 0 0 0
    sky130::${gen}_draw $params
    return $name
}

proc place {cell x y} {
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# ============================================================================
# Device cells
# ============================================================================
set hvn sky130_fd_pr__nfet_g5v0d10v5
device hvn_w4   $hvn w 4 l 0.5 nf 1
device hvn_w10  $hvn w 5 l 0.5 nf 2
device lvp_w2   sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1
device lvn_w1   sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1

# Four turns each, so both terminals sit at the foot. Magic's extraction
# counts the wide leg's bends 5.9 um short, so its turns are drawn longer.
set rail_turn 61.48
device rail_res sky130_fd_pr__res_high_po_2p85 w 2.85 l $rail_turn nx 4 snake 1
device pump_res sky130_fd_pr__res_high_po_0p69 w 0.69 l 95 nx 4 snake 1
device pump2_res sky130_fd_pr__res_high_po_0p69 w 0.69 l 100 nx 4 snake 1

# Geometry of the cells above, relative to their centres
#   hvn_w4   strips at -/+0.395, gate pads at y -/+2.275, ring li to 3.05
#   hvn_w10  strips at -0.79, 0, 0.79, gate pads at x -/+0.395, y -/+2.775,
#            ring li to 3.55
#   lv cells strips at -/+0.22, gate pads at y -/+1.32 (p) and 0.775 (n),
#            rings 0.705 to 0.875 from the centre in x
#   resistors: terminals at x -/+4.995 (rail) and -/+1.755 (pump), both
#            1.2 um over the foot of the cell's guard ring

load tb_discharge

# ============================================================================
# Legs: resistor over switch
# ============================================================================
# Resistor cells are placed by centre; their guard ring foot is 0.12 um over
# res_foot and their terminals' li runs 0.65 to 2.81 um over it.
set res_half(rail_res)  [expr {32.115 + ($rail_turn - 60.0) / 2.0}]
set res_half(pump_res)  49.615
set res_half(pump2_res) [expr {49.615 + 2.5}]
set res_end(rail_res)   4.995
set res_end(pump_res)   1.755
set res_end(pump2_res)  1.755

foreach x $leg_x cell {rail_res pump_res pump2_res pump_res} port {vhv pump1 pump2 pump3} {
    place $cell $x [expr {$res_foot + $res_half($cell)}]
    set end $res_end($cell)
    set y_end [expr {$res_foot + 1.6}]
    set ring_y [expr {$res_foot + 0.21}]

    # Lower end to the switch's drain on y_leg
    mcon [expr {$x + $end}] $y_end
    vwire m1 [expr {$x + $end}] $y_leg $y_end 0.29
    via1 [expr {$x + $end}] $y_leg
    if {$cell eq "rail_res"} {
        set drain [expr {$x + $end}]
        place hvn_w10 $drain 0
        set strip $drain
    } else {
        set drain [expr {$x + $end + 0.395}]
        place hvn_w4 $drain 0
        set strip [expr {$drain - 0.395}]
    }
    hwire m2 $y_leg [expr {$x + $end - 0.13}] [expr {$strip + 0.13}] 0.26
    via1 $strip 0
    vwire m2 $strip 0 $y_leg

    # Upper end to its port
    mcon [expr {$x - $end}] $y_end
    vwire m1 [expr {$x - $end}] $y_port $y_end 0.29
    via1 [expr {$x - $end}] $y_port
    if {$port eq "vhv"} {
        via2 [expr {$x - $end}] $y_port
    } else {
        label_at $port m2 [expr {$x - $end}] $y_port
    }

    # Guard ring to vss
    mcon $x $ring_y
    vwire m1 $x $y_vss $ring_y 0.29
}

# Switch sources into their own guard ring through li, and gates down to
# the disabled row
proc source_to_ring {x strip ring} {
    set from [expr {$x + $strip}]
    set to [expr {$x + $ring * ($strip > 0 ? 1 : -1)}]
    rect li $from -0.1 $to 0.1
}
proc gate_down {x y_pad} {
    vwire m1 $x $::y_gate $y_pad 0.2
    via1 $x $::y_gate
}
proc ring_to_vss {x y_ring} {
    mcon [expr {$x + 0.9}] $y_ring
    vwire m1 [expr {$x + 0.9}] $::y_vss $y_ring 0.29
}

# Rail switch: middle strip drain, outer strips source
set x [expr {[lindex $leg_x 0] + $res_end(rail_res)}]
source_to_ring $x -0.79 1.46
source_to_ring $x 0.79 1.46
rect m1 [expr {$x - 0.625}] -2.89 [expr {$x + 0.625}] -2.66
gate_down $x -2.775
ring_to_vss $x -3.465

# Pump switches: left strip drain, right strip source
foreach leg {1 2 3} {
    set x [expr {[lindex $leg_x $leg] + $res_end(pump_res) + 0.395}]
    source_to_ring $x 0.395 1.065
    gate_down $x -2.275
    ring_to_vss $x -2.965
}

# ============================================================================
# elec held to the rail
# ============================================================================
# Outer strips to elec or vhv, middle strips to the shared source
foreach x [list $elec_x $side_x] {
    place hvn_w10 $x 0
    foreach strip {-0.79 0.79} {
        via1 [expr {$x + $strip}] 1.0
        vwire m2 [expr {$x + $strip}] 1.0 $y_drain
    }
    hwire m2 $y_drain [expr {$x - 0.92}] [expr {$x + 0.92}]
    via1 $x -1.0
    vwire m2 $x $y_clamp -1.0
    rect m1 [expr {$x - 0.625}] -2.89 [expr {$x + 0.625}] -2.66
    gate_down $x -2.775
    ring_to_vss $x -3.465
}
hwire m2 $y_clamp [expr {$elec_x - 0.13}] [expr {$side_x + 0.13}]
label_at elec m2 $elec_x $y_drain
vwire m2 $side_x $y_drain $y_port
via2 $side_x $y_port

# vhv row from the rail leg's upper end to the switch
hwire m3 $y_port [expr {[lindex $leg_x 0] - $res_end(rail_res) - 0.2}] [expr {$side_x + 0.2}] 0.5
label_at vhv m3 [expr {$side_x - 2.0}] $y_port

# ============================================================================
# Gate driver
# ============================================================================
place lvp_w2 $inv_p_x 0
place lvn_w1 $inv_n_x 0
# The unused lower gate pads are grown to met1's least area.
rect m1 [expr {$inv_p_x - 0.145}] -1.47 [expr {$inv_p_x + 0.145}] -1.17
rect m1 [expr {$inv_n_x - 0.145}] -0.96 [expr {$inv_n_x + 0.145}] -0.66
foreach {x pad} [list $inv_p_x 1.32 $inv_n_x 0.775] {
    source_to_ring $x 0.22 0.79
    via1 [expr {$x - 0.22}] 0
    vwire m2 [expr {$x - 0.22}] $y_gate 0
    vwire m1 $x $pad $y_en 0.2
}
hwire m1 $y_en [expr {$inv_p_x - 0.1}] [expr {$inv_n_x + 0.1}]
label_at en m1 [expr {($inv_p_x + $inv_n_x) / 2.0}] $y_en

# n-well ring of the PMOS to vdd, p ring of the NMOS to vss
mcon [expr {$inv_p_x - 0.79}] 0
hwire m1 0 [expr {$inv_p_x - 3.0}] [expr {$inv_p_x - 0.79}] 0.29
label_at vdd m1 [expr {$inv_p_x - 2.8}] 0
mcon [expr {$inv_n_x + 0.3}] -1.285
vwire m1 [expr {$inv_n_x + 0.3}] $y_vss -1.285 0.29

# ============================================================================
# Rows
# ============================================================================
hwire m2 $y_gate [expr {$inv_p_x - 0.35}] [expr {$side_x + 0.2}]
hwire m1 $y_vss [expr {$inv_n_x}] [expr {$side_x + 1.2}] 0.5
label_at vss m1 [expr {$side_x + 1.0}] $y_vss

gds write $out/tb_discharge.gds
quit -noprompt
