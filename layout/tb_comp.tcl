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
# um; x = 0 is the axis of both quads. Three tap rings from the bottom: the
# tail and the input pair (vss), the load and the PMOS of the output (vdd),
# then the NMOS of the gain stage, hysteresis and idle pull (vss). stage1 and
# stage2 are the slow nodes, so each runs a few um between its devices.
set y_tail    0.0        ;# eight tail units
set y_pair    8.5        ;# input pair, A B B A
set y_load    18.6       ;# load, A B B A
set y_pmos    22.8       ;# M13, M9, M11
set y_small   27.9       ;# M8, M16, M15, M12
set y_mirror  32.8       ;# top of the diffusion of M14, M7, M10
set ring_x    24.5       ;# tap rings, half width
set ring_low  {-2.2 14.0}
set ring_vdd  {15.6 24.8}
set ring_high {26.2 34.4}

# Vertical m3 trunks and horizontal m2 tracks, by net
array set trunk {diode -7.7 stage1 0.0 tail 0.0 stage2 4.0 nbias -15.0 vss -23.0}
array set track {out 29.6 hold 30.3 idle 31.0}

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

# A pin on m1 up to m3 and along it to the m2 track of its net
proc to_track {net x y} {
    set yt $::track($net)
    stack $x $y
    vline $x [expr {min($y, $yt) - 0.15}] [expr {max($y, $yt) + 0.15}] 0.34
    dot via2 $x $yt 0.28
    lappend ::track_x($net) $x
}

# A pin on m1 up to m3 and on to a ring side at y
proc to_side {x y y_side} {
    stack $x $y
    vline $x [expr {min($y, $y_side) - 0.15}] [expr {max($y, $y_side) + 0.15}] 0.34
    stack $x $y_side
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
# Every device is drawn without its own ring; the three rings hold them.
# Gate contacts that nothing reaches are left out, to keep poly and m1 off
# stage1, stage2 and diode. A device with one gate contact is drawn off its
# origin, and shift keeps its diffusion centred where it is placed.
set lvn sky130_fd_pr__nfet_01v8
set lvp sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

device pair_w8_nf4   $lvn w 8    l 1    nf 4 guard 0
device pair_dummy    $lvn w 8    l 1    nf 1 guard 0
device load_w4_nf4   $lvt w 4    l 4    nf 4 guard 0 botc 0
device load_dummy    $lvt w 4    l 4    nf 1 guard 0
device tail_w1p5_nf8 $lvn w 1.5  l 4    nf 8 guard 0
device n_w1p5_l4     $lvn w 1.5  l 4    nf 1 guard 0
device n_w1p4_l4     $lvn w 1.4  l 4    nf 1 guard 0
device n_w2_l4       $lvn w 2    l 4    nf 1 guard 0
device n_w0p42       $lvn w 0.42 l 0.15 nf 1 guard 0 botc 0
device p_w0p84       $lvp w 0.84 l 0.15 nf 1 guard 0 botc 0
device lvt_w0p8_l1   $lvt w 0.8  l 1    nf 1 guard 0 topc 0
array set shift {n_w0p42 0.155 p_w0p84 0.18 lvt_w0p8_l1 -0.18 load_w4_nf4 0.18}
device p_w0p42_l15   $lvp w 0.42 l 15   nf 1 guard 0

# ============================================================================
# Pin helpers of single devices
# ============================================================================
# Short devices get their source and drain moved out on m1 to x -/+ 0.7,
# where a via1 clears the gate. The gate comes out above the top pad.
proc short_pins {x y w kind} {
    set pad [expr {$kind eq "n" ? 0.16 : 0.205}]
    rect m1 [expr {$x - 0.86}] [expr {$y - 0.16}] [expr {$x - 0.105}] [expr {$y + 0.16}]
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.16}] [expr {$x + 0.86}] [expr {$y + 0.16}]
    set yg [expr {$y + $w / 2.0 + $pad + 0.55}]
    rect m1 [expr {$x - 0.145}] [expr {$y + $w / 2.0 + $pad}] [expr {$x + 0.145}] [expr {$yg + 0.16}]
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
# Tap rings
# ----------------------------------------------------------------------------
foreach {y1 y2} [concat $ring_low $ring_high] {
    ring -$ring_x $y1 $ring_x $y2 {plus_diff_type psd plus_contact_type psc sub_type pwell}
    box values [grid [expr {-$ring_x + 0.5}]]um [grid [expr {$y1 + 0.5}]]um \
               [grid [expr {$ring_x - 0.5}]]um [grid [expr {$y2 - 0.5}]]um
    erase pwell
}
lassign $ring_vdd y1 y2
ring -$ring_x $y1 $ring_x $y2 {plus_diff_type nsd plus_contact_type nsc sub_type nwell
                               guard_sub_type nwell guard_sub_surround 0.2}

# The two vss rings joined on the left
to_side $trunk(vss) [lindex $ring_low 1] [lindex $ring_high 0]

# ----------------------------------------------------------------------------
# Tail row: eight units, a dummy at each end
# ----------------------------------------------------------------------------
place tail_w1p5_nf8 0 $y_tail
for {set k 0} {$k <= 8} {incr k} {
    set xs [expr {-17.16 + 4.29 * $k}]
    if {$k % 2} {
        via1 [expr {$xs - 0.13}] [expr {$y_tail - 0.6}] [expr {$xs + 0.13}] [expr {$y_tail - 0.15}]
    } else {
        via1 [expr {$xs - 0.13}] [expr {$y_tail + 0.15}] [expr {$xs + 0.13}] [expr {$y_tail + 0.6}]
    }
}
rect m2 -17.32 [expr {$y_tail + 0.12}] 17.32 [expr {$y_tail + 0.63}]
dot via2 $trunk(tail) [expr {$y_tail + 0.375}] 0.28
foreach xd {-19.9 19.9} {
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

# nbias: both pad rows of the tail, up to the mirrors at the top
foreach s {1 -1} {
    rect m1 -16.995 [expr {$y_tail + $s * 0.91}] 16.995 [expr {$y_tail + $s * 1.14}]
}
stack $trunk(nbias) [expr {$y_tail + 1.025}]
vline $trunk(nbias) [expr {$y_tail + 0.85}] [expr {$y_mirror + 0.45}] 0.3
stack $trunk(nbias) [expr {$y_mirror + 0.275}]

# ----------------------------------------------------------------------------
# Input pair: A (M3, inp, drain diode) and B (M4, inn, drain stage1)
# ----------------------------------------------------------------------------
# One four-finger cell, A B B A: diode on the outer strips, tail on the
# second and fourth, stage1 in the middle. A dummy at each end.
place pair_w8_nf4 0 $y_pair
foreach xd {-3.82 3.82} {
    place pair_dummy $xd $y_pair
    tie_dummy $xd $y_pair 8 1 n
    set xs [expr {$xd < 0 ? $xd - 0.645 : $xd + 0.645}]
    via1 [expr {$xs - 0.13}] [expr {$y_pair - 0.5}] [expr {$xs + 0.13}] [expr {$y_pair + 0.5}]
    dot via2 $xs $y_pair 0.28
    vline $xs [expr {$y_tail - 0.55}] [expr {$y_pair + 0.2}]
    dot via2 $xs [expr {$y_tail - 0.35}] 0.28
}

# Drains and sources
proc strip_via {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}
set y_diode [expr {$y_pair + 2.0}]
strip_via -2.58 $y_diode
strip_via 2.58 $y_diode
hbar [expr {$trunk(diode) - 0.2}] 2.78 $y_diode 0.6
dot via2 $trunk(diode) $y_diode 0.28
set y_source [expr {$y_pair - 2.0}]
strip_via -1.29 $y_source
strip_via 1.29 $y_source
hbar -1.49 1.49 $y_source 0.6
dot via2 $trunk(tail) $y_source 0.28
vline $trunk(tail) [expr {$y_tail + 0.15}] [expr {$y_source + 0.2}]
stack $trunk(stage1) [expr {$y_pair + 3.1}]

# Gates: inp on the outer top pads (m2), inn on the inner bottom pads (m1)
set y_inp [expr {$y_pair + 4.275}]
dot via1 -1.935 $y_inp
dot via1 1.935 $y_inp
hbar -6.0 2.095 $y_inp
set y_inn [expr {$y_pair - 4.275}]
rect m1 -1.125 [expr {$y_inn - 0.115}] 1.125 [expr {$y_inn + 0.115}]
set y_inn [expr {$y_inn - 0.25}]
dot via1 0 $y_inn
hbar -0.16 6.0 $y_inn

# ----------------------------------------------------------------------------
# Load: A (M5, drain diode) and B (M6, drain stage1), gates on diode
# ----------------------------------------------------------------------------
place load_w4_nf4 0 [expr {$y_load + $shift(load_w4_nf4)}]
set y_vdd [expr {$y_load - 1.2}]
hbar [expr {-$ring_x - 0.2}] [expr {$ring_x + 0.2}] $y_vdd 0.6
foreach x {-4.29 4.29} {
    strip_via $x $y_vdd
}
foreach xd {-11.32 11.32} {
    place load_dummy $xd $y_load
    tie_dummy $xd $y_load 4 4 p
    strip_via [expr {$xd - 2.145}] $y_vdd
    strip_via [expr {$xd + 2.145}] $y_vdd
}
foreach side [list -$ring_x $ring_x] {
    dot via1 $side $y_vdd
}
set y_diode [expr {$y_load + 1.0}]
strip_via -8.58 $y_diode
strip_via 8.58 $y_diode
hbar -8.78 8.78 $y_diode 0.6
dot via2 $trunk(diode) $y_diode 0.28
rect m1 -8.415 [expr {$y_load + 2.205}] 8.415 [expr {$y_load + 2.435}]
stack $trunk(diode) [expr {$y_load + 2.32}]
stack $trunk(stage1) $y_load

vline $trunk(diode) [expr {$y_pair + 1.85}] [expr {$y_small + 0.15}] 0.3
stack $trunk(diode) $y_small

# ----------------------------------------------------------------------------
# PMOS of the output: M13 (idle pull-up), M9 (lvt), M11
# ----------------------------------------------------------------------------
set y_vdd_ring [lindex $ring_vdd 1]

# M13, gate on vss
place p_w0p42_l15 -9.0 $y_pmos
to_side -16.645 $y_pmos $y_vdd_ring
to_track idle -1.355 $y_pmos
set yg [expr {$y_pmos - 0.9}]
rect m1 -9.16 [expr {$y_pmos - 0.645}] -8.84 [expr {$yg - 0.16}]
dot via1 -9.0 $yg
to_trunk vss -9.0 $yg

# M9, gate from its bottom pad to stage1
set x9 2.5
place lvt_w0p8_l1 $x9 [expr {$y_pmos + $shift(lvt_w0p8_l1)}]
rect m1 [expr {$x9 - 0.16}] [expr {$y_pmos - 1.36}] [expr {$x9 + 0.16}] [expr {$y_pmos - 0.605}]
dot via1 $x9 [expr {$y_pmos - 1.2}]
to_trunk stage1 $x9 [expr {$y_pmos - 1.2}]
vline $trunk(stage1) [expr {$y_pair + 2.9}] [expr {$y_pmos - 1.0}] 0.3
to_side [expr {$x9 - 0.645}] $y_pmos $y_vdd_ring
dot via1 [expr {$x9 + 0.645}] $y_pmos
to_trunk stage2 [expr {$x9 + 0.645}] $y_pmos

# M11
set x11 6.5
place p_w0p84 $x11 [expr {$y_pmos + $shift(p_w0p84)}]
set yg [short_pins $x11 $y_pmos 0.84 p]
to_trunk stage2 $x11 $yg
to_side [expr {$x11 + 0.7}] $y_pmos $y_vdd_ring
to_track out [expr {$x11 - 0.7}] $y_pmos

# ----------------------------------------------------------------------------
# Small NMOS: M8, M16, M15, M12
# ----------------------------------------------------------------------------
set y_low_ring [lindex $ring_high 0]

# M8: diode from the trunk below, hold, gate on out
place n_w0p42 -7.0 [expr {$y_small + $shift(n_w0p42)}]
set yg [short_pins -7.0 $y_small 0.42 n]
to_track hold -6.3 $y_small
to_track out -7.0 $yg

# M15, M12 and M16 sit beside the stage2 trunk and reach it in short m2
# stubs. M15: vss, stage2, gate on idle
place n_w0p42 2.6 [expr {$y_small + $shift(n_w0p42)}]
set yg [short_pins 2.6 $y_small 0.42 n]
to_side 1.9 $y_small $y_low_ring
to_track idle 2.6 $yg

# M12: vss, out, gate on stage2
place n_w0p42 5.4 [expr {$y_small + $shift(n_w0p42)}]
set yg [short_pins 5.4 $y_small 0.42 n]
hbar 3.1 4.2 $y_small
dot via2 $trunk(stage2) $y_small 0.28
to_side 4.7 $y_small $y_low_ring
hbar 5.6 6.26 $y_small 0.32
dot via2 5.8 $y_small 0.28

# M16: hold, vdd from the ring below, gate on stage2
place n_w0p42 8.2 [expr {$y_small + $shift(n_w0p42)}]
set yg [short_pins 8.2 $y_small 0.42 n]
to_track hold 7.5 $y_small
to_side 8.9 $y_small $y_vdd_ring
to_trunk stage2 8.2 $yg

# ----------------------------------------------------------------------------
# Mirrors off nbias: M14 (idle), M7 (hold), M10 (stage2)
# ----------------------------------------------------------------------------
# Diffusion tops aligned, so one m1 bar takes every top pad.
set y_source [expr {$y_mirror - 0.4}]
hbar [expr {-$ring_x - 0.2}] [expr {$ring_x + 0.2}] $y_source 0.5
foreach side [list -$ring_x $ring_x] {
    dot via1 $side $y_source
}
foreach {cell x w net} {n_w2_l4 -14.0 2 idle n_w1p4_l4 -8.5 1.4 hold n_w1p5_l4 6.145 1.5 stage2} {
    place $cell $x [expr {$y_mirror - $w / 2.0}]
    dot via1 [expr {$x + 2.145}] $y_source
    set xd [expr {$x - 2.145}]
    if {$net eq "stage2"} {
        stack $xd [expr {$y_mirror - 1.2}]
    } else {
        to_track $net $xd [expr {$y_mirror - 1.2}]
    }
}
rect m1 [expr {$trunk(nbias) - 0.2}] [expr {$y_mirror + 0.16}] 8.125 [expr {$y_mirror + 0.39}]
rect m1 -15.98 [expr {$y_mirror + 0.16}] 8.125 [expr {$y_mirror + 0.39}]

vline $trunk(stage2) [expr {$y_pmos - 0.2}] [expr {$y_mirror - 1.05}] 0.3

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
foreach net [array names track] {
    set xs [lsort -real $track_x($net)]
    hbar [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $track($net)
}

# ============================================================================
# Labels
# ============================================================================
label_at vdd    m1 0 [lindex $ring_vdd 1]
label_at vss    m1 0 [lindex $ring_low 0]
label_at nbias  m1 0 [expr {$y_tail + 1.025}]
label_at inp    m2 -5.8 $y_inp
label_at inn    m2 5.8 $y_inn
label_at out    m2 -5.0 $track(out)
label_at diode  m3 $trunk(diode) [expr {$y_pair + 4.0}]
label_at stage1 m3 $trunk(stage1) [expr {$y_load - 2.5}]
label_at stage2 m3 $trunk(stage2) $y_small
label_at tail   m3 $trunk(tail) 3.0
label_at hold   m2 -5.0 $track(hold)
label_at idle   m2 -5.0 $track(idle)

gds write $out/tb_comp.gds
quit -noprompt
