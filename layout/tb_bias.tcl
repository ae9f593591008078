# ----------------------------------------------------------------------------
# tb_bias.tcl   layout of the bias reference
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_bias.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um; every device centred on y = 0 in one row, left to right, with the
# wiring channel below it and the supply rails above it
set gap       2.4        ;# between neighbouring guard rings
set channel  -4.6        ;# first net of the channel
set pitch     0.9        ;# between channel nets
set y_vdd     3.6        ;# met1 rail
set y_vss     5.0        ;# met2 rail

# Channel nets, top to bottom
set nets {en enable_b mirror stack kick bias_ok core nbias source check vss}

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
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
device plv_w2_l2  sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 1
device n_w4_l2    $nfet w 4 l 2 nf 1
device n_w4_l2_x4 $nfet w 4 l 2 nf 4
device n_w2_l4    $nfet w 2 l 4 nf 1
device p_w084     $pfet w 0.84 l 0.15 nf 1
device n_w042     $nfet w 0.42 l 0.15 nf 1
device n_w042_l15 $nfet w 0.42 l 15 nf 1
device r_core     sky130_fd_pr__res_high_po_0p69 w 0.69 l 85.8 nx 1
device r_check    sky130_fd_pr__res_high_po_0p35 w 0.35 l 111.46 nx 10 snake 1

# Per cell: guard ring half width and half height, strip x, lower gate
# pads (x list, y), and whether the small pads need growing
array set ring_x  {plv_w2_l2 1.8 n_w4_l2 1.8 n_w4_l2_x4 5.235 n_w2_l4 2.8 p_w084 0.875
                   n_w042 0.875 n_w042_l15 8.3}
array set ring_y  {plv_w2_l2 1.915 n_w4_l2 2.87 n_w4_l2_x4 2.87 n_w2_l4 1.87 p_w084 1.335
                   n_w042 1.08 n_w042_l15 1.08}
array set strips  {plv_w2_l2 {-1.145 1.145} n_w4_l2 {-1.145 1.145}
                   n_w4_l2_x4 {-4.58 -2.29 0 2.29 4.58} n_w2_l4 {-2.145 2.145}
                   p_w084 {-0.22 0.22} n_w042 {-0.22 0.22} n_w042_l15 {-7.645 7.645}}
array set pad_y   {plv_w2_l2 1.32 n_w4_l2 2.275 n_w4_l2_x4 2.275 n_w2_l4 1.275 p_w084 0.74
                   n_w042 0.485 n_w042_l15 0.485}

# ============================================================================
# Devices: cell, strip nets left to right, gate, body rail
# ============================================================================
# A strip on its body's rail joins the guard ring through li. Every other
# strip drops on met2 to its channel net, and the gate leaves its lower pad
# on met1, steps right of the ring and drops on met2.
set devices {
    XM18    p_w084      {enable_b vdd}                     en        vdd
    XM19    n_w042      {enable_b vss}                     en        vss
    XM20    p_w084      {mirror vdd}                       en        vdd
    XM13    p_w084      {stack vdd}                        enable_b  vdd
    XM14    p_w084      {kick stack}                       bias_ok   vdd
    XM15    n_w042      {kick vss}                         enable_b  vss
    XM16    n_w042      {kick vss}                         bias_ok   vss
    XM17    n_w042_l15  {mirror vss}                       kick      vss
    XM21    n_w042      {core vss}                         enable_b  vss
    XM22    n_w042      {nbias vss}                        enable_b  vss
    XM1     plv_w2_l2   {core vdd}                         mirror    vdd
    XM2     plv_w2_l2   {mirror vdd}                       mirror    vdd
    XM8     plv_w2_l2   {nbias vdd}                        mirror    vdd
    XM3     n_w4_l2     {core vss}                         core      vss
    XM4_7   n_w4_l2_x4  {source mirror source mirror source} core    vss
    XM9     n_w2_l4     {nbias vss}                        nbias     vss
    XM10    n_w2_l4     {check vss}                        nbias     vss
    XM11    p_w084      {bias_ok vdd}                      check     vdd
    XM12    n_w042      {bias_ok vss}                      check     vss
}

proc bus_y {net} {
    return [expr {$::channel - [lsearch $::nets $net] * $::pitch}]
}

# Drop from a point to a channel net on met2, stepping dx aside just above
# the net where a neighbouring drop runs on past it
array set span {}
proc drop {net x y {dx 0.0}} {
    set yb [bus_y $net]
    via1 $x $y
    if {$dx == 0.0} {
        vwire m2 $x $yb $y
    } else {
        vwire m2 $x [expr {$yb + 0.45}] $y
        hwire m2 [expr {$yb + 0.45}] [expr {min($x, $x + $dx) - 0.13}] [expr {max($x, $x + $dx) + 0.13}] 0.26
        set x [expr {$x + $dx}]
        vwire m2 $x $yb [expr {$yb + 0.45}] 0.37
    }
    via2 $x $yb
    lappend ::span($net) $x
}

load tb_bias
set x 0.0
foreach {name cell strip_nets gate body} $devices {
    set half $ring_x($cell)
    set x [expr {$x + $half}]
    place $cell $x 0
    set top $ring_y($cell)
    set small [expr {$cell eq "p_w084" || $cell eq "n_w042"}]

    # Strips. On the 0.84 um PMOS both strips may drop, so their vias are
    # staggered to keep met1 and met2 apart.
    set list $strips($cell)
    foreach net $strip_nets offset $list {
        set xs [expr {$x + $offset}]
        set ys [expr {$cell eq "p_w084" ? ($offset < 0 ? 0.2 : -0.2) : 0.0}]
        if {$net eq $body} {
            set edge [expr {$x + ($offset > 0 ? 1 : -1) * ($half - 0.085)}]
            rect li [expr {min($xs, $edge)}] -0.1 [expr {max($xs, $edge)}] 0.1
        } else {
            drop $net $xs $ys [expr {$cell eq "p_w084" && $offset > 0 ? 0.5 : 0.0}]
        }
    }

    # Gate: lower pads joined, out below the ring, right of it
    set py [expr {-$pad_y($cell)}]
    if {$cell eq "n_w4_l2_x4"} {
        rect m1 [expr {$x - 4.415}] [expr {$py - 0.115}] [expr {$x + 4.415}] [expr {$py + 0.115}]
    }
    set jog [expr {-$top - 0.6}]
    vwire m1 $x $jog $py 0.2
    set xg [expr {$x + $half + 0.6}]
    hwire m1 $jog [expr {$x - 0.1}] $xg 0.26
    drop $gate $xg $jog

    # Unused upper pad of the small cells, grown to met1's least area
    if {$small} {
        set yp $pad_y($cell)
        rect m1 [expr {$x - 0.145}] [expr {$yp - 0.115}] [expr {$x + 0.145}] [expr {$yp + 0.185}]
    }

    # Guard ring to its rail
    set xr [expr {$x + $half - 0.4}]
    set yr [expr {$top - 0.085}]
    mcon $xr $yr
    if {$body eq "vdd"} {
        vwire m1 $xr $yr $y_vdd 0.29
    } else {
        vwire m1 $xr $yr [expr {$y_vdd - 0.6}] 0.29
        via1 $xr [expr {$y_vdd - 0.6}]
        vwire m2 $xr [expr {$y_vdd - 0.6}] $y_vss
    }

    set x [expr {$x + $half + $gap}]
}

# ============================================================================
# Resistors
# ============================================================================
# R1 stands on the row with its lower end at the channel's top; its upper
# end and guard ring go to the vss rail.
set x [expr {$x + 1.0}]
set r1_y [expr {45.755 - 2.87}]
place r_core $x $r1_y
drop source $x [expr {$r1_y - 44.6}]
set r1_top [expr {$r1_y + 43.9}]
mcon $x [expr {$r1_y + 45.545}]
vwire m1 $x [expr {$r1_y + 44.0}] [expr {$r1_y + 45.545}] 0.29
via1 $x $r1_top
vwire m2 $x $y_vss $r1_top
set x_r1 $x

# R2: both ends at its foot, check to the channel, vdd up to the rail, and
# its guard ring to vss
set x [expr {$x + 1.12 + $gap + 4.685}]
set r2_y [expr {56.505 - 2.87}]
place r_check $x $r2_y
set y_end [expr {$r2_y - 54.65}]
mcon [expr {$x - 3.735}] $y_end
drop check [expr {$x - 3.735}] $y_end
mcon [expr {$x + 3.735}] $y_end
vwire m1 [expr {$x + 3.735}] $y_end $y_vdd 0.29
set ring_foot [expr {$r2_y - 56.295}]
mcon $x $ring_foot
vwire m1 $x [expr {$ring_foot - 0.8}] $ring_foot 0.29
drop vss $x [expr {$ring_foot - 0.8}]
set x_end [expr {$x + 4.685 + 1.0}]

# ============================================================================
# Rails and channel
# ============================================================================
hwire m1 $y_vdd -0.5 $x_end 0.4
hwire m2 $y_vss -0.5 $x_end 0.4

# The channel's vss joins the rail at the right end.
drop vss $x_end $y_vss

foreach net $nets {
    set xs [lsort -real $span($net)]
    hwire m3 [bus_y $net] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

# ============================================================================
# Labels
# ============================================================================
label_at vdd m1 -0.3 $y_vdd
label_at vss m2 -0.3 $y_vss
foreach port {en nbias bias_ok} {
    label_at $port m3 [expr {[lindex [lsort -real $span($port)] 0]}] [bus_y $port]
}

gds write $out/tb_bias.gds
quit -noprompt
