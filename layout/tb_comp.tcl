# ----------------------------------------------------------------------------
# tb_comp.tcl   layout of the comparator
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_comp.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um; x = 0 is the axis of both quads
set y_misc    0.0        ;# M14, M10, M7
set y_tail    4.5        ;# seven tail units
set y_q2      12.5       ;# input quad, lower row (B A)
set y_q1      23.1       ;# input quad, upper row (A B)
set y_p2      33.6       ;# load quad, lower row (B A)
set y_p1      40.2       ;# load quad, upper row (A B)
set y_p0      46.0       ;# M13
set ring_x    22.0       ;# tap rings, half width
set nring_y   {-2.2 28.8}
set pring_y   {30.6 47.8}

# Vertical m3 trunks, by net
array set trunk {diode -5.0 stage1 5.0 tail 0.0 stage2 17.5 out 18.4 idle 19.3 hold 20.2
                 vss_top -20.5}

# Small devices beside the quads
set x_small   10.0
set x_pmos    13.5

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

# A contact with its two metals, each grown by its own margin
proc contact {cut lower lower_margin upper upper_margin x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect $lower [expr {$xa - $lower_margin}] [expr {$ya - $lower_margin}] \
                [expr {$xb + $lower_margin}] [expr {$yb + $lower_margin}]
    rect $upper [expr {$xa - $upper_margin}] [expr {$ya - $upper_margin}] \
                [expr {$xb + $upper_margin}] [expr {$yb + $upper_margin}]
    rect $cut $xa $ya $xb $yb
}
proc via1 {x1 y1 x2 y2} { contact via1 m1 0.03 m2 0.03 $x1 $y1 $x2 $y2 }
proc via2 {x1 y1 x2 y2} { contact via2 m2 0.045 m3 0.025 $x1 $y1 $x2 $y2 }

# Square via centred on a point
proc dot {kind x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m1 up to m3 at one point
proc stack {x y} {
    dot via1 $x $y
    dot via2 $x $y 0.28
}

# Horizontal m2 bar and vertical m3 line, by centre line and width
proc hbar {x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vline {x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# m2 from a point to a trunk, landed with a via2
proc to_trunk {net x y} {
    set xt $::trunk($net)
    hbar [expr {min($x, $xt) - 0.2}] [expr {max($x, $xt) + 0.2}] $y
    dot via2 $xt $y 0.28
}

# m2 from a point to a ring side, landed with a via1 on its m1
proc to_ring {x y} {
    set side [expr {$x < 0 ? -$::ring_x : $::ring_x}]
    hbar [expr {min($x, $side) - 0.2}] [expr {max($x, $side) + 0.2}] $y
    dot via1 $side $y
}

proc label_at {text layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
               [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $text c $layer
}

# One cell from a kit generator
proc device {name gen args} {
    set params [dict merge [sky130::${gen}_defaults] $args]
    set params [sky130::${gen}_check $params]
    load $name
    box values 0 0 0 0
    sky130::${gen}_draw $params
    return $name
}

proc place {cell x y {orient 0}} {
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

proc ring {x1 y1 x2 y2 extra} {
    box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
               [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset \
        [dict create viagl 95 viagr 95 viagt 95 viagb 95] $extra]
}

# ============================================================================
# Device cells
# ============================================================================
# Every device is drawn without its own ring; the two rings below hold them.
set lvn sky130_fd_pr__nfet_01v8
set lvp sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

device pair_w8_nf2   $lvn w 8   l 1    nf 2 guard 0
device pair_dummy    $lvn w 8   l 1    nf 1 guard 0
device load_w4_nf2   $lvt w 4   l 4    nf 2 guard 0
device load_dummy    $lvt w 4   l 4    nf 1 guard 0
device tail_w1p5_nf7 $lvn w 1.5 l 4    nf 7 guard 0
device n_w1p5_l4     $lvn w 1.5 l 4    nf 1 guard 0
device n_w1p4_l4     $lvn w 1.4 l 4    nf 1 guard 0
device n_w2_l4       $lvn w 2   l 4    nf 1 guard 0
device n_w0p42       $lvn w 0.42 l 0.15 nf 1 guard 0
device p_w0p84       $lvp w 0.84 l 0.15 nf 1 guard 0
device lvt_w0p8_l1   $lvt w 0.8 l 1    nf 1 guard 0
device p_w0p42_l15   $lvp w 0.42 l 15  nf 1 guard 0

# ============================================================================
# Pin helpers of single devices
# ============================================================================
# Short devices get their source and drain moved out on m1 to x -/+ 0.7,
# where a via1 clears the gate. The gate comes out above the top pad, and
# the unused bottom pad is lengthened to the m1 minimum area.
proc short_pins {x y w kind} {
    set pad [expr {$kind eq "n" ? 0.16 : 0.205}]
    rect m1 [expr {$x - 0.86}] [expr {$y - 0.16}] [expr {$x - 0.105}] [expr {$y + 0.16}]
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.16}] [expr {$x + 0.86}] [expr {$y + 0.16}]
    set yg [expr {$y + $w / 2.0 + $pad + 0.55}]
    rect m1 [expr {$x - 0.145}] [expr {$y + $w / 2.0 + $pad}] [expr {$x + 0.145}] [expr {$yg + 0.16}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $w / 2.0 - $pad - 0.43}] [expr {$x + 0.145}] [expr {$y - $w / 2.0 - $pad}]
    dot via1 [expr {$x - 0.7}] $y
    dot via1 [expr {$x + 0.7}] $y
    dot via1 $x $yg
    return $yg
}

# Tie every strip and pad of a one-finger dummy to one m1 plate, top and bottom
proc tie_dummy {x y w l kind} {
    set pad [expr {$kind eq "n" ? 0.39 : 0.435}]
    set reach [expr {$l / 2.0 + 0.26}]
    foreach s {1 -1} {
        rect m1 [expr {$x - $reach}] [expr {$y + $s * ($w / 2.0 - 0.2)}] \
                [expr {$x + $reach}] [expr {$y + $s * ($w / 2.0 + $pad)}]
    }
}

# ============================================================================
# Comparator
# ============================================================================
load tb_comp

# ----------------------------------------------------------------------------
# Tap rings: vss around the NMOS, vdd (with the n-well) around the PMOS
# ----------------------------------------------------------------------------
lassign $nring_y ny1 ny2
lassign $pring_y py1 py2
ring -$ring_x $ny1 $ring_x $ny2 {plus_diff_type psd plus_contact_type psc sub_type pwell}
box values [grid [expr {-$ring_x + 0.5}]]um [grid [expr {$ny1 + 0.5}]]um \
           [grid [expr {$ring_x - 0.5}]]um [grid [expr {$ny2 - 0.5}]]um
erase pwell
ring -$ring_x $py1 $ring_x $py2 {plus_diff_type nsd plus_contact_type nsc sub_type nwell
                                 guard_sub_type nwell guard_sub_surround 0.2}

# The input quad lies more than 15 um from the ring's sides, so a tap strip
# runs between it and the tail row.
set y_strap [expr {$y_tail + 2.4}]
rect psd [expr {-$ring_x}] [expr {$y_strap - 0.25}] $ring_x [expr {$y_strap + 0.25}]
rect psc [expr {-$ring_x + 0.3}] [expr {$y_strap - 0.085}] [expr {$ring_x - 0.3}] [expr {$y_strap + 0.085}]
rect li [expr {-$ring_x}] [expr {$y_strap - 0.085}] $ring_x [expr {$y_strap + 0.085}]
rect mcon [expr {-$ring_x + 0.3}] [expr {$y_strap - 0.085}] [expr {$ring_x - 0.3}] [expr {$y_strap + 0.085}]
rect m1 [expr {-$ring_x}] [expr {$y_strap - 0.15}] $ring_x [expr {$y_strap + 0.15}]

# ----------------------------------------------------------------------------
# Input quad: A (M3, inp, drain diode) and B (M4, inn, drain stage1)
# ----------------------------------------------------------------------------
# Each row is one two-finger cell with the tail strip in the middle, A B on
# top and B A below, with a dummy at each end.
foreach y [list $y_q1 $y_q2] {
    place pair_w8_nf2 0 $y
    foreach xd {-2.53 2.53} {
        place pair_dummy $xd $y
        tie_dummy $xd $y 8 1 n
        set xs [expr {$xd < 0 ? $xd - 0.645 : $xd + 0.645}]
        via1 [expr {$xs - 0.13}] [expr {$y - 0.5}] [expr {$xs + 0.13}] [expr {$y + 0.5}]
        dot via2 $xs $y 0.28
    }
    via1 -0.13 [expr {$y - 1.0}] 0.13 [expr {$y + 1.0}]
    dot via2 0 $y 0.28
}

# Dummies to the tail row's vss bar
foreach xs {-3.175 3.175} {
    vline $xs [expr {$y_tail - 0.55}] [expr {$y_q1 + 0.2}]
    dot via2 $xs [expr {$y_tail - 0.35}] 0.28
}

# Drains: one short and one long bar for each net
proc drain_bar {net xs y} {
    via1 [expr {$xs - 0.13}] [expr {$y - 0.4}] [expr {$xs + 0.13}] [expr {$y + 0.4}]
    set xt $::trunk($net)
    rect m2 [expr {min($xs, $xt) - 0.3}] [expr {$y - 0.5}] [expr {max($xs, $xt) + 0.3}] [expr {$y + 0.5}]
    via2 [expr {$xt - 0.14}] [expr {$y - 0.4}] [expr {$xt + 0.14}] [expr {$y + 0.4}]
}
drain_bar diode  -1.29 [expr {$y_q1 + 2.0}]
drain_bar stage1  1.29 [expr {$y_q1 + 2.0}]
drain_bar diode   1.29 [expr {$y_q2 + 2.0}]
drain_bar stage1 -1.29 [expr {$y_q2 - 2.0}]

# Tail: the middle strips down to the tail row
vline $trunk(tail) [expr {$y_tail + 0.15}] [expr {$y_q1 + 0.2}]

# Gates: the rows cross between them, A on m1 and B on m2
set yb [expr {$y_q1 - 4.275}]
set yt [expr {$y_q2 + 4.275}]
set ym [expr {($yb + $yt) / 2.0}]
rect m1 -0.795 [expr {$ym - 0.15}] -0.495 $yb
rect m1 -0.795 [expr {$ym - 0.15}] 0.795 [expr {$ym + 0.15}]
rect m1 0.495 $yt 0.795 [expr {$ym + 0.15}]
dot via1 0.645 $yb
dot via1 -0.645 $yt
rect m2 -0.805 [expr {$yb - 0.16}] 0.805 [expr {$yb + 0.16}]
rect m2 -0.805 [expr {$yt - 0.16}] -0.485 [expr {$yb + 0.16}]

# inp and inn leave the upper row's top pads to either side
set y_in [expr {$y_q1 + 4.275}]
dot via1 -0.645 $y_in
dot via1 0.645 $y_in
hbar [expr {-$ring_x - 0.5}] -0.485 $y_in
hbar 0.485 [expr {$ring_x + 0.5}] $y_in

# ----------------------------------------------------------------------------
# Load quad: A (M5, drain diode) and B (M6, drain stage1), gates on diode
# ----------------------------------------------------------------------------
foreach y [list $y_p1 $y_p2] {
    place load_w4_nf2 0 $y
    hbar [expr {-$ring_x - 0.2}] [expr {$ring_x + 0.2}] $y 1.0
    via1 -0.13 [expr {$y - 0.35}] 0.13 [expr {$y + 0.35}]
    foreach xd {-7.03 7.03} {
        place load_dummy $xd $y
        tie_dummy $xd $y 4 4 p
        foreach xs [list [expr {$xd - 2.145}] [expr {$xd + 2.145}]] {
            via1 [expr {$xs - 0.13}] [expr {$y - 0.35}] [expr {$xs + 0.13}] [expr {$y + 0.35}]
        }
    }
    foreach side [list -$ring_x $ring_x] {
        via1 [expr {$side - 0.13}] [expr {$y - 0.35}] [expr {$side + 0.13}] [expr {$y + 0.35}]
    }
}
drain_bar diode  -4.29 [expr {$y_p1 + 1.3}]
drain_bar stage1  4.29 [expr {$y_p1 + 1.3}]
drain_bar diode   4.29 [expr {$y_p2 + 1.3}]
drain_bar stage1 -4.29 [expr {$y_p2 - 1.3}]

# Gates: one m1 plate over the pads between the rows, to the diode trunk
set yg1 [expr {$y_p2 + 2.205}]
set yg2 [expr {$y_p1 - 2.205}]
set yg [expr {($yg1 + $yg2) / 2.0}]
rect m1 -4.125 $yg1 4.125 $yg2
stack -2.0 $yg
rect m3 [expr {$trunk(diode) - 0.2}] [expr {$yg - 0.2}] -1.8 [expr {$yg + 0.2}]

vline $trunk(diode)  [expr {$y_q2 + 1.5}] [expr {$y_p1 + 1.8}]
vline $trunk(stage1) [expr {$y_q2 - 2.5}] [expr {$y_p1 + 1.8}]

# ----------------------------------------------------------------------------
# Tail row: seven units, a dummy at each end
# ----------------------------------------------------------------------------
place tail_w1p5_nf7 0 $y_tail
for {set k 0} {$k <= 7} {incr k} {
    set xs [expr {-15.015 + 4.29 * $k}]
    if {$k % 2} {
        via1 [expr {$xs - 0.13}] [expr {$y_tail - 0.6}] [expr {$xs + 0.13}] [expr {$y_tail - 0.15}]
    } else {
        via1 [expr {$xs - 0.13}] [expr {$y_tail + 0.15}] [expr {$xs + 0.13}] [expr {$y_tail + 0.6}]
    }
}
rect m2 -15.175 [expr {$y_tail + 0.12}] 10.885 [expr {$y_tail + 0.63}]
dot via2 $trunk(tail) [expr {$y_tail + 0.375}] 0.28
foreach xd {-17.75 17.75} {
    place n_w1p5_l4 $xd $y_tail
    tie_dummy $xd $y_tail 1.5 4 n
    foreach xs [list [expr {$xd - 2.145}] [expr {$xd + 2.145}]] {
        via1 [expr {$xs - 0.13}] [expr {$y_tail - 0.6}] [expr {$xs + 0.13}] [expr {$y_tail - 0.15}]
    }
}
rect m2 [expr {-$ring_x - 0.2}] [expr {$y_tail - 0.63}] [expr {$ring_x + 0.2}] [expr {$y_tail - 0.12}]
foreach side [list -$ring_x $ring_x] {
    dot via1 $side [expr {$y_tail - 0.375}]
}

# nbias: both pad rows of the tail
foreach s {1 -1} {
    rect m1 -14.85 [expr {$y_tail + $s * 0.91}] 14.85 [expr {$y_tail + $s * 1.14}]
}

# ----------------------------------------------------------------------------
# Mirror row: M14 (idle), M10 (stage2), M7 (hold), sources on vss
# ----------------------------------------------------------------------------
set tracks {idle 1.8 stage2 2.5 hold 3.2}
rect m2 [expr {-$ring_x - 0.2}] [expr {$y_misc - 0.6}] [expr {$ring_x + 0.2}] [expr {$y_misc - 0.1}]
foreach side [list -$ring_x $ring_x] {
    dot via1 $side [expr {$y_misc - 0.35}]
}
foreach {cell x w net} {n_w2_l4 -12.0 2 idle n_w1p5_l4 -4.0 1.5 stage2 n_w1p4_l4 4.0 1.4 hold} {
    place $cell $x $y_misc
    set xd [expr {$x - 2.145}]
    set xs [expr {$x + 2.145}]
    dot via1 $xs [expr {$y_misc - 0.35}]
    stack $xd [expr {$y_misc + 0.35}]
    set yt [dict get $tracks $net]
    vline $xd [expr {$y_misc + 0.2}] [expr {$yt + 0.2}]
    dot via2 $xd $yt 0.28
    to_trunk $net $xd $yt
    rect m1 [expr {$x - 0.2}] [expr {$y_misc + $w / 2.0 + 0.16}] [expr {$x + 0.2}] [expr {$y_tail - 0.91}]
}

# ----------------------------------------------------------------------------
# Small NMOS beside the input quad
# ----------------------------------------------------------------------------
# name y: left pin, right pin, gate
set small {
    M16 25.6 vdd    hold stage2
    M8  21.1 diode  hold out
    M12 16.5 out    vss  stage2
    M15 12.0 stage2 vss  idle
}
foreach {name y left right gate} $small {
    place n_w0p42 $x_small $y
    set yg [short_pins $x_small $y 0.42 n]
    set xl [expr {$x_small - 0.7}]
    set xr [expr {$x_small + 0.7}]
    to_trunk $gate $x_small $yg
    if {$right eq "vss"} {
        to_ring $xr $y
    } else {
        to_trunk $right $xr $y
    }
    switch $left {
        vdd {
            stack $xl $y
            vline $xl [expr {$y - 0.2}] $py1
            stack $xl $py1
        }
        diode {
            to_trunk diode $xl $y
        }
        default {
            stack $xl $y
            vline $xl [expr {$y - 1.0}] [expr {$y + 0.2}]
            dot via2 $xl [expr {$y - 0.8}] 0.28
            to_trunk $left $xl [expr {$y - 0.8}]
        }
    }
}

# ----------------------------------------------------------------------------
# Small PMOS beside the load quad: M9 (lvt) and M11
# ----------------------------------------------------------------------------
# Each source drops on m3 to the vdd bar of the row below it.
set y9 [expr {$y_p2 + 3.0}]
place lvt_w0p8_l1 $x_pmos $y9
rect m1 [expr {$x_pmos - 0.16}] [expr {$y9 + 0.605}] [expr {$x_pmos + 0.16}] [expr {$y9 + 1.26}]
dot via1 $x_pmos [expr {$y9 + 1.1}]
to_trunk stage1 $x_pmos [expr {$y9 + 1.1}]
stack [expr {$x_pmos - 0.645}] $y9
vline [expr {$x_pmos - 0.645}] [expr {$y_p2 - 0.2}] [expr {$y9 + 0.2}]
dot via2 [expr {$x_pmos - 0.645}] $y_p2 0.28
dot via1 [expr {$x_pmos + 0.645}] $y9
to_trunk stage2 [expr {$x_pmos + 0.645}] $y9

set y11 [expr {$y_p1 + 3.0}]
place p_w0p84 $x_pmos $y11
set yg [short_pins $x_pmos $y11 0.84 p]
to_trunk stage2 $x_pmos $yg
to_trunk out [expr {$x_pmos + 0.7}] $y11
stack [expr {$x_pmos - 0.7}] $y11
vline [expr {$x_pmos - 0.7}] [expr {$y_p1 - 0.2}] [expr {$y11 + 0.2}]
dot via2 [expr {$x_pmos - 0.7}] $y_p1 0.28

# ----------------------------------------------------------------------------
# M13: weak pull-up of idle, gate on vss
# ----------------------------------------------------------------------------
place p_w0p42_l15 0 $y_p0
dot via1 -7.645 $y_p0
to_ring -7.645 $y_p0
dot via1 7.645 $y_p0
to_trunk idle 7.645 $y_p0
set yg [expr {$y_p0 - 0.9}]
rect m1 -6.16 [expr {$y_p0 - 0.645}] -5.84 [expr {$yg - 0.16}]
dot via1 -6.0 $yg
to_trunk vss_top -6.0 $yg
vline $trunk(vss_top) [expr {$ny2 - 0.2}] [expr {$yg + 0.2}]
stack $trunk(vss_top) $ny2

# ----------------------------------------------------------------------------
# Trunks on the right
# ----------------------------------------------------------------------------
vline $trunk(stage2) 2.3 [expr {$y11 + 1.5}]
vline $trunk(out)    [expr {16.5 - 1.0}] [expr {$y11 + 0.2}]
vline $trunk(idle)   1.6 [expr {$y_p0 + 0.2}]
vline $trunk(hold)   3.0 [expr {25.6 + 0.2}]

# ============================================================================
# Labels
# ============================================================================
label_at vdd    m1 0 $py2
label_at vss    m1 0 $ny1
label_at nbias  m1 0 [expr {$y_tail + 1.025}]
label_at inp    m2 [expr {-$ring_x}] $y_in
label_at inn    m2 $ring_x $y_in
label_at out    m3 $trunk(out) 30.0
label_at diode  m3 $trunk(diode) 30.0
label_at stage1 m3 $trunk(stage1) 30.0
label_at stage2 m3 $trunk(stage2) 30.0
label_at idle   m3 $trunk(idle) 30.0
label_at hold   m3 $trunk(hold) 10.0
label_at tail   m3 $trunk(tail) 8.0

gds write $out/tb_comp.gds
quit -noprompt
