# ----------------------------------------------------------------------------
# tb_pump_core.tcl   layout of the four-stage pump core
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_pump_core.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um; a stage's origin is its left edge at the middle of its switch band
set stage_w   66.12      ;# two MIM pitches
set xc        33.06      ;# stage centre
set band      39.6       ;# half height of the switch band
set cap_dx    33.06      ;# MIM pitch, as the kit's array
set cap_dy    31.6
set cap_rows  11
set cap_cols  2
set strap_w   15.0       ;# ph and phb straps
set drv_x     -31.5      ;# driver centre
set core_x0   -57.5
set core_x1   [expr {4 * $stage_w}]

# Vertical m3 trunks of a stage, by net
array set trunk [list in [expr {$xc - 3.3}] a [expr {$xc - 1.1}] b [expr {$xc + 1.1}] \
                     out [expr {$xc + 3.3}] nwa [expr {$xc - 5.37}] nwb [expr {$xc + 5.37}]]

# Rows of a stage branch (upper branch, y > 0)
set yn   13.21           ;# NMOS switches, in the p-well
set yp   32.2            ;# PMOS switches
set dnw_ring_x  9.875    ;# deep n-well ring lines
set dnw_ring_y  20.8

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
proc via3 {x1 y1 x2 y2} { contact via3 m3 0.03 m4 0.005 $x1 $y1 $x2 $y2 }
proc via4 {x1 y1 x2 y2} { contact via4 m4 0.0 m5 0.12 $x1 $y1 $x2 $y2 }

# Square via centred on a point
proc dot {kind x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# ============================================================================
# Device cells
# ============================================================================
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set lvn  sky130_fd_pr__nfet_01v8
set lvp  sky130_fd_pr__pfet_01v8

device hvn_w10_nf10 $nfet w 10 l 0.5 nf 10 viagb 100
device hvn_w10_nf1  $nfet w 10 l 0.5 nf 1  viagb 100
device hvn_w2_nf1   $nfet w 2  l 0.5 nf 1  viagb 100
device hvp_w10_nf30 $pfet w 10 l 0.5 nf 30 viagl 100
device hvp_w10_nf4  $pfet w 10 l 0.5 nf 4  viagl 100
device hvp_w10_nf2  $pfet w 10 l 0.5 nf 2  viagr 100
device hvp_w10_left  $pfet w 10 l 0.5 nf 1 viagl 100
device hvp_w10_right $pfet w 10 l 0.5 nf 1 viagr 100

# The mimcc stops 3 um short of the plate's left edge, leaving room for the
# via4 that joins the plate to its net. A via4 drawn over mimcc does not
# connect in Magic's extraction, and neither DRC deck flags it.
device mim_w30_l30 sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ccov -90

# Low-voltage devices are named lvp_<w>_<nf>, with p for the point in w.
# Top and bottom ring vias stop 0.35 um short of the side ones, which would
# otherwise meet them in the corners below the mcon and met1 spacings.
proc lvname {kind w nf} { return lv${kind}_[string map {. p} $w]_$nf }
proc cover {nf} {
    set side [expr {2 * ($nf == 1 ? 0.79 : $nf * 0.24 + 0.57)}]
    return [expr {int(100 * ($side - 0.7) / ($side - 0.17))}]
}
foreach {w nf} {1.2 1 2 1 2.5 1 5 4 5 28 5 42} {
    device [lvname p $w $nf] $lvp w $w l 0.15 nf $nf viagr 100 viagt [cover $nf] viagb [cover $nf]
}
foreach {w nf} {0.42 1 0.8 1 6 1 5 8 5 44} {
    device [lvname n $w $nf] $lvn w $w l 0.15 nf $nf viagl 100 viagt [cover $nf] viagb [cover $nf]
}

# ============================================================================
# Stage: one branch of switches
# ============================================================================
# side is +1 for branch a (upper) and -1 for branch b (lower). Every y below
# is written for the upper branch and mirrored with Y.
proc Y {y} { return [expr {$::side * $y}] }
proc srect {layer x1 y1 x2 y2} { rect $layer $x1 [Y $y1] $x2 [Y $y2] }
proc svia1 {x1 y1 x2 y2} { via1 $x1 [Y $y1] $x2 [Y $y2] }
proc svia2 {x1 y1 x2 y2} { via2 $x1 [Y $y1] $x2 [Y $y2] }
proc svia3 {x1 y1 x2 y2} { via3 $x1 [Y $y1] $x2 [Y $y2] }
proc svia4 {x1 y1 x2 y2} { via4 $x1 [Y $y1] $x2 [Y $y2] }

# via2 from a horizontal m2 bar to the trunk of a net
proc tap_trunk {net y1 y2} {
    set x $::trunk($net)
    svia2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc branch {side own other} {
    global xc yn yp
    set ::side $side
    set orient [expr {$side > 0 ? "0" : "v"}]
    set x5 [expr {$xc - 7.185}]
    set x6 [expr {$xc + 7.185}]
    set x9 [expr {$xc - 16.27}]
    set x10 [expr {$xc + 15.48}]

    # NMOS row: M1 main switch, M5 and M6 p-well selectors
    place hvn_w10_nf10 $xc [Y $yn] $orient
    place hvn_w10_nf1 $x5 [Y $yn] $orient
    place hvn_w2_nf1 $x6 [Y [expr {$yn - 4}]] $orient

    # p-well: inner ring sides, M5 and M6 drains
    srect m1 [expr {$x5 - 1.18}] [expr {$yn - 6.11}] [expr {$x6 + 1.18}] [expr {$yn - 5.82}]
    srect m1 [expr {$x5 - 1.0}] [expr {$yn - 4}] [expr {$x5 - 0.28}] [expr {$yn - 3}]
    srect m1 [expr {$x5 - 1.0}] [expr {$yn - 6.11}] [expr {$x5 - 0.7}] [expr {$yn - 3}]
    srect m1 [expr {$x6 + 0.28}] [expr {$yn - 4.5}] [expr {$x6 + 1.0}] [expr {$yn - 3.5}]
    srect m1 [expr {$x6 + 0.7}] [expr {$yn - 6.11}] [expr {$x6 + 1.0}] [expr {$yn - 3.5}]

    # in: M1 odd strips, M5 source
    srect m2 [expr {$x5 + 0.145}] [expr {$yn + 0.8}] [expr {$xc + 3.41}] [expr {$yn + 4.6}]
    foreach k {1 3 5 7 9} {
        set x [expr {$xc + ($k - 5) * 0.79}]
        svia1 [expr {$x - 0.13}] [expr {$yn + 0.9}] [expr {$x + 0.13}] [expr {$yn + 2.5}]
    }
    svia1 [expr {$x5 + 0.265}] [expr {$yn + 0.9}] [expr {$x5 + 0.525}] [expr {$yn + 2.5}]
    tap_trunk in [expr {$yn + 3.0}] [expr {$yn + 4.4}]

    # own flying node: M1 even strips, M5 gate, M6 source
    srect m2 [expr {$x5 - 0.2}] [expr {$yn - 4.6}] [expr {$x6 - 0.145}] [expr {$yn - 0.8}]
    srect m2 [expr {$x5 - 0.2}] [expr {$yn - 5.55}] [expr {$x5 + 0.2}] [expr {$yn - 0.8}]
    foreach k {0 2 4 6 8 10} {
        set x [expr {$xc + ($k - 5) * 0.79}]
        svia1 [expr {$x - 0.13}] [expr {$yn - 2.5}] [expr {$x + 0.13}] [expr {$yn - 0.9}]
    }
    svia1 [expr {$x6 - 0.525}] [expr {$yn - 4.5}] [expr {$x6 - 0.265}] [expr {$yn - 3.1}]
    srect m1 [expr {$x5 - 0.23}] [expr {$yn - 5.62}] [expr {$x5 + 0.23}] [expr {$yn - 5.16}]
    svia1 [expr {$x5 - 0.13}] [expr {$yn - 5.52}] [expr {$x5 + 0.13}] [expr {$yn - 5.26}]
    tap_trunk $own [expr {$yn - 4.4}] [expr {$yn - 3.0}]

    # other flying node: M1 gates, M6 gate
    srect m1 [expr {$xc - 3.785}] [expr {$yn + 5.16}] [expr {$x6 + 0.23}] [expr {$yn + 5.6}]
    srect m1 [expr {$x6 - 0.23}] [expr {$yn - 2.84}] [expr {$x6 + 0.23}] [expr {$yn + 5.6}]
    srect m2 [expr {$xc - 3.785}] [expr {$yn + 5.1}] [expr {$x6 + 0.23}] [expr {$yn + 5.66}]
    foreach x [list [expr {$xc - 2.4}] [expr {$xc + 2.4}] $x6] {
        svia1 [expr {$x - 0.13}] [expr {$yn + 5.25}] [expr {$x + 0.13}] [expr {$yn + 5.51}]
    }
    tap_trunk $other [expr {$yn + 5.24}] [expr {$yn + 5.52}]

    # PMOS row: M3 main switch, M9 and M10 n-well selectors, one n-well
    place hvp_w10_nf30 $xc [Y $yp] $orient
    place hvp_w10_nf4 $x9 [Y $yp] $orient
    place hvp_w10_nf2 $x10 [Y $yp] $orient
    srect nwell [expr {$x9 - 2.725}] [expr {$yp - 6.485}] [expr {$x10 + 1.935}] [expr {$yp + 6.485}]

    # out: M3 even strips, M9 odd strips
    srect m2 [expr {$x9 - 1.04}] [expr {$yp - 4.6}] [expr {$xc + 12.1}] [expr {$yp - 0.8}]
    for {set k 0} {$k <= 30} {incr k 2} {
        set x [expr {$xc + ($k - 15) * 0.79}]
        svia1 [expr {$x - 0.13}] [expr {$yp - 2.5}] [expr {$x + 0.13}] [expr {$yp - 0.9}]
    }
    foreach k {1 3} {
        set x [expr {$x9 + ($k - 2) * 0.79}]
        svia1 [expr {$x - 0.13}] [expr {$yp - 2.5}] [expr {$x + 0.13}] [expr {$yp - 0.9}]
    }
    tap_trunk out [expr {$yp - 4.4}] [expr {$yp - 3.0}]

    # own flying node: M3 odd strips, M10 source, M9 gate
    srect m2 [expr {$x9 - 0.2}] [expr {$yp + 0.8}] [expr {$x10 + 0.25}] [expr {$yp + 4.6}]
    for {set k 1} {$k < 30} {incr k 2} {
        set x [expr {$xc + ($k - 15) * 0.79}]
        svia1 [expr {$x - 0.13}] [expr {$yp + 0.9}] [expr {$x + 0.13}] [expr {$yp + 2.5}]
    }
    svia1 [expr {$x10 - 0.13}] [expr {$yp + 0.9}] [expr {$x10 + 0.13}] [expr {$yp + 2.5}]
    srect m1 [expr {$x9 - 1.415}] [expr {$yp + 5.205}] [expr {$x9 + 1.415}] [expr {$yp + 5.65}]
    svia1 [expr {$x9 - 0.13}] [expr {$yp + 5.3}] [expr {$x9 + 0.13}] [expr {$yp + 5.56}]
    srect m2 [expr {$x9 - 0.2}] [expr {$yp + 4.5}] [expr {$x9 + 0.2}] [expr {$yp + 5.62}]
    tap_trunk $own [expr {$yp + 3.0}] [expr {$yp + 4.4}]

    # other flying node: M3 and M10 gates
    srect m1 [expr {$xc - 11.685}] [expr {$yp + 5.205}] [expr {$x10 + 0.625}] [expr {$yp + 5.65}]
    srect m2 [expr {$xc - 11.685}] [expr {$yp + 5.15}] [expr {$x10 + 0.625}] [expr {$yp + 5.71}]
    foreach x [list [expr {$xc - 10}] [expr {$xc - 5}] [expr {$xc + 5}] [expr {$xc + 10}] $x10] {
        svia1 [expr {$x - 0.13}] [expr {$yp + 5.3}] [expr {$x + 0.13}] [expr {$yp + 5.56}]
    }
    tap_trunk $other [expr {$yp + 5.29}] [expr {$yp + 5.57}]

    # own n-well: selector drains and ring sides
    srect m2 [expr {$x9 - 2.45}] [expr {$yp - 0.5}] [expr {$x10 + 1.66}] [expr {$yp + 0.5}]
    set xs [list [expr {$x9 - 2.25}] [expr {$x9 - 1.58}] $x9 [expr {$x9 + 1.58}] [expr {$xc - 12.52}] \
                 [expr {$x10 - 0.79}] [expr {$x10 + 0.79}] [expr {$x10 + 1.46}]]
    foreach x $xs {
        svia1 [expr {$x - 0.13}] [expr {$yp - 0.3}] [expr {$x + 0.13}] [expr {$yp + 0.3}]
    }
    tap_trunk nw$own [expr {$yp - 0.35}] [expr {$yp + 0.35}]
}

# ============================================================================
# Stage cell
# ============================================================================
load tb_pump_stage
branch 1 a b
branch -1 b a
set side 1

# Deep n-well and its ring, drawn by the kit's guard-ring routine. The ring's
# n-well, the centre strip and the selectors' wells are one n-well (dnw).
box values ${xc}um 0um ${xc}um 0um
sky130::guard_ring [expr {2 * $dnw_ring_x}] [expr {2 * $dnw_ring_y}] [dict merge $sky130::ruleset \
    [dict create plus_diff_type mvnsd plus_contact_type mvnsc sub_type dnwell \
         guard_sub_type nwell guard_sub_surround 0.75 viagl 100 viagr 100]]
rect nwell [expr {$xc - $dnw_ring_x}] -6.6 [expr {$xc + $dnw_ring_x}] 6.6

# Deep n-well selectors: M13 (left) and M14 (right)
set x13 [expr {$xc - 6.5}]
set x14 [expr {$xc + 6.5}]
place hvp_w10_left $x13 0
place hvp_w10_right $x14 0

# Their sources to their rings, their rings to the deep n-well ring
rect m1 [expr {$x13 - 1.18}] -4.0 [expr {$x13 - 0.28}] 4.0
rect m1 [expr {$x14 + 0.28}] -4.0 [expr {$x14 + 1.18}] 4.0
rect m1 [expr {$xc - $dnw_ring_x - 0.115}] -0.4 [expr {$x13 - 0.95}] 0.4
rect m1 [expr {$x14 + 0.95}] -0.4 [expr {$xc + $dnw_ring_x + 0.115}] 0.4

# M13 drain to nwell_a, M14 drain to nwell_b
via1 [expr {$x13 + 0.265}] -0.13 [expr {$x13 + 0.525}] 0.13
rect m2 [expr {$x13 + 0.2}] -0.2 [expr {$trunk(nwa) + 0.35}] 0.2
dot via2 $trunk(nwa) 0 0.28
via1 [expr {$x14 - 0.525}] -0.13 [expr {$x14 - 0.265}] 0.13
rect m2 [expr {$trunk(nwb) - 0.35}] -0.2 [expr {$x14 - 0.2}] 0.2
dot via2 $trunk(nwb) 0 0.28

# M13 gate to fly_b, M14 gate to fly_a
rect m1 [expr {$x13 - 0.23}] 5.205 [expr {$x13 + 0.23}] 5.65
dot via1 $x13 5.43
rect m2 [expr {$x13 - 0.2}] 5.27 [expr {$trunk(b) + 0.35}] 5.59
dot via2 $trunk(b) 5.43 0.28
rect m1 [expr {$x14 - 0.23}] -5.65 [expr {$x14 + 0.23}] -5.205
dot via1 $x14 -5.43
rect m2 [expr {$trunk(a) - 0.35}] -5.59 [expr {$x14 + 0.2}] -5.27
dot via2 $trunk(a) -5.43 0.28

# Trunks
foreach {net y1 y2} [list in [expr {-$yn - 4.8}] [expr {$yn + 4.8}] \
                         a [expr {-$yp - 5.8}] [expr {$band - 0.7}] \
                         b [expr {0.7 - $band}] [expr {$yp + 5.8}] \
                         out [expr {0.7 - $yp}] [expr {$yp - 0.7}] \
                         nwa -0.6 [expr {$yp + 0.6}] nwb [expr {-$yp - 0.6}] 0.6] {
    set half [expr {$net eq "nwa" || $net eq "nwb" ? 0.3 : 0.5}]
    rect m3 [expr {$trunk($net) - $half}] $y1 [expr {$trunk($net) + $half}] $y2
}
foreach net {in out} {
    via3 [expr {$trunk($net) - 0.4}] -0.6 [expr {$trunk($net) + 0.4}] 0.6
}

# ============================================================================
# Stage: flying capacitors
# ============================================================================
# C1 (fly_a over ph) above the band, C2 (fly_b over phb) below it, each 22
# units on one bottom-plate sheet of m3.
set cap_top [expr {$band + $cap_rows * $cap_dy - 0.6}]
foreach side {1 -1} {
    rect m3 0 [expr {$side * ($band + 0.6)}] $stage_w [expr {$side * $cap_top}]
    for {set col 0} {$col < $cap_cols} {incr col} {
        for {set row 0} {$row < $cap_rows} {incr row} {
            place mim_w30_l30 [expr {$col * $cap_dx + 16.53}] \
                [expr {$side * ($band + $row * $cap_dy + 15.8)}]
        }
    }
}

# Top-plate vias: an m4 tab on the plate's free strip, via4 up to the m5 strap
foreach side {1 -1} {
    for {set col 0} {$col < $cap_cols} {incr col} {
        for {set row 0} {$row < $cap_rows} {incr row} {
            set x [expr {$col * $cap_dx + 16.53}]
            set y [expr {$side * ($band + $row * $cap_dy + 15.8)}]
            rect m4 [expr {$x - 15.45}] [expr {$y - 14.6}] [expr {$x - 12.45}] [expr {$y + 14.6}]
            via4 [expr {$x - 14.9}] [expr {$y - 13.6}] [expr {$x - 13.0}] [expr {$y + 13.6}]
        }
    }
}

# m5 straps over the units, joined at the band and dropped onto the trunk
foreach {branch side} {a 1 b -1} {
    set ::side $side
    for {set col 0} {$col < $cap_cols} {incr col} {
        set x [expr {$col * $cap_dx + 16.53}]
        srect m5 [expr {$x - 15.2}] [expr {$band - 3.5}] [expr {$x - 10.2}] [expr {$cap_top - 0.4}]
    }
    srect m5 1.33 [expr {$band - 3.0}] [expr {$cap_dx + 6.33}] [expr {$band + 1.5}]
    set x $trunk($branch)
    set away [expr {$branch eq "a" ? -1 : 1}]
    svia3 [expr {$x - 0.4}] [expr {$band - 1.6}] [expr {$x + 0.4}] [expr {$band - 0.9}]
    srect m4 [expr {$x - 0.5 * $away}] [expr {$band - 2.6}] [expr {$x + 4.1 * $away}] [expr {$band - 0.6}]
    svia4 [expr {$x + 2.2 * $away}] [expr {$band - 2.4}] [expr {$x + 3.9 * $away}] [expr {$band - 0.8}]
}
set side 1

# ============================================================================
# Clock driver
# ============================================================================
# The driver's PMOS sit in one n-well on the left (vdd), its NMOS on the
# right. Each row is one inverter of a chain: ph chain upwards, phb chain
# downwards, each input coming in below (above for phb) and each output
# leaving on a trunk in the middle (x = 0).
set xp -12.5
set xn  12.5

# pitch, ring half width and height, gate pad from and to
proc lvgeom {kind w nf} {
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set rx [expr {$nf == 1 ? 0.79 : $nf * 0.24 + 0.57}]
    set ry [expr {$w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)}]
    set lo [expr {$w / 2.0 + ($kind eq "p" ? 0.205 : 0.16)}]
    return [list $pitch $rx $ry $lo [expr {$lo + 0.23}]]
}
proc strip {cx nf pitch k} { return [expr {$cx + ($k - $nf / 2.0) * $pitch}] }

# Gate: top and bottom pad bars joined on the outer ring side. Returns its x.
proc gate {kind cx cy w nf} {
    lassign [lvgeom $kind $w $nf] pitch rx ry lo hi
    set out [expr {$kind eq "p" ? -1 : 1}]
    set xg [expr {$cx + $out * $rx}]
    set tops {}
    set bottoms {}
    for {set f 0} {$f < $nf} {incr f} {
        set x [expr {$cx + ($f + 0.5 - $nf / 2.0) * 0.48}]
        if {$nf == 1} {
            set x $cx
            lappend tops $x
            lappend bottoms $x
        } elseif {$f % 2} {
            lappend tops $x
        } else {
            lappend bottoms $x
        }
    }
    rect m1 [expr {$xg - 0.15}] [expr {$cy - $hi}] [expr {$xg + 0.15}] [expr {$cy + $hi}]
    foreach pads [list $tops $bottoms] y1 [list $lo [expr {-$hi}]] y2 [list $hi [expr {-$lo}]] {
        set far [expr {$out < 0 ? [tcl::mathfunc::max {*}$pads] + 0.145 : [tcl::mathfunc::min {*}$pads] - 0.145}]
        rect m1 $xg [expr {$cy + $y1}] $far [expr {$cy + $y2}]
    }
    return $xg
}

# Input of a gate: via1 on its outer end, m2 down to a via2 at yin
proc gate_in {kind cx cy w nf t yin} {
    lassign [lvgeom $kind $w $nf] pitch rx ry lo hi
    set xg [expr {$cx + ($kind eq "p" ? -$rx : $rx)}]
    set y [expr {$cy - $t * ($hi - 0.16)}]
    dot via1 $xg $y
    rect m2 [expr {$xg - 0.185}] [expr {$y + $t * 0.16}] [expr {$xg + 0.185}] [expr {$yin - $t * 0.185}]
    dot via2 $xg $yin 0.28
    return $xg
}

# Drain to the row's output bar and source to the ring (vdd or vss).
# d is {via1 from, via1 to, bar from, bar to} above cy (below for t = -1).
proc drain_source {kind cx cy w nf t d} {
    lassign [lvgeom $kind $w $nf] pitch rx ry lo hi
    lassign $d v1 v2 b1 b2
    set in [expr {$kind eq "p" ? 1 : -1}]
    if {$nf == 1} {
        set xd [expr {$cx - $in * 0.22}]
        set xs [expr {$cx + $in * 0.22}]
        via1 [expr {$xd - 0.13}] [expr {$cy + $t * $v1}] [expr {$xd + 0.13}] [expr {$cy + $t * $v2}]
        rect m1 [expr {$xs + $in * -0.115}] [expr {$cy - $w / 2.0}] [expr {$cx + $in * ($rx + 0.115)}] [expr {$cy + $w / 2.0}]
        set far [expr {$xd - $in * 0.16}]
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [strip $cx $nf $pitch $k]
            if {$k % 2} {
                via1 [expr {$x - 0.13}] [expr {$cy + $t * $v1}] [expr {$x + 0.13}] [expr {$cy + $t * $v2}]
            } else {
                via1 [expr {$x - 0.13}] [expr {$cy - $t * 0.4}] [expr {$x + 0.13}] [expr {$cy - $t * 2.0}]
            }
        }
        set xr [expr {$cx + $in * $rx}]
        via1 [expr {$xr - 0.13}] [expr {$cy - $t * 0.4}] [expr {$xr + 0.13}] [expr {$cy - $t * 2.0}]
        set far0 [strip $cx $nf $pitch [expr {$in > 0 ? 0 : $nf}]]
        rect m2 [expr {$far0 - $in * 0.16}] [expr {$cy - $t * 0.3}] [expr {$xr + $in * 0.2}] [expr {$cy - $t * 2.2}]
        set far [expr {[strip $cx $nf $pitch [expr {$in > 0 ? 1 : $nf - 1}]] - $in * 0.16}]
    }
    rect m2 $far [expr {$cy + $t * $b1}] [expr {$in * 0.4}] [expr {$cy + $t * $b2}]
}

# One inverter row: P and N spec {w nf}, N may be empty
proc inverter {t cy pspec nspec d} {
    global xp xn
    lassign $pspec wp nfp
    place [lvname p $wp $nfp] $xp $cy
    set hi [lindex [lvgeom p $wp $nfp] 4]
    if {[llength $nspec]} {
        lassign $nspec wn nfn
        place [lvname n $wn $nfn] $xn $cy
        set hi [expr {max($hi, [lindex [lvgeom n $wn $nfn] 4])}]
    }
    set yin [expr {$cy - $t * ($hi + 0.45)}]
    gate p $xp $cy $wp $nfp
    set xl [gate_in p $xp $cy $wp $nfp $t $yin]
    set xr $xl
    drain_source p $xp $cy $wp $nfp $t $d
    if {[llength $nspec]} {
        gate n $xn $cy $wn $nfn
        set xr [gate_in n $xn $cy $wn $nfn $t $yin]
        drain_source n $xn $cy $wn $nfn $t $d
        rect m3 [expr {$xl - 0.165}] [expr {$yin - 0.2}] [expr {$xr + 0.165}] [expr {$yin + 0.2}]
    }
    return $yin
}

# Ring of one device row to the next: ring lines from y1 to y2
proc chain {x y1 y2} {
    rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

load tb_clkdrv

# Guard ring (vss); the routine also fills the ring with p-well, taken out
box values 0 0 0 0
sky130::guard_ring 50.4 116.0 [dict merge $sky130::ruleset \
    [dict create plus_diff_type psd plus_contact_type psc sub_type pwell \
         viagl 95 viagr 95 viagt 95 viagb 95]]
box values -26um -59um 26um 59um
erase pwell
rect nwell -23.7 -56.8 -1.5 56.6

# Rows: t, cy, P {w nf}, N {w nf}, drain band
set small  {0.11 0.37 0.08 0.45}
set normal {0.4 2.0 0.3 2.2}
set wide   {0.4 1.2 0.3 2.2}
set rows {
    1  7.24   {2.5 1}  {0.8 1}  small
    1  14.105 {5 4}    {6 1}    normal
    1  22.22  {5 28}   {5 8}    normal
    1  29.88  {5 42}   {5 44}   wide
    1  37.54  {5 42}   {}       wide
    1  45.2   {5 42}   {}       wide
    1  52.86  {5 42}   {}       wide
    -1 -7.51  {2.5 1}  {0.8 1}  small
    -1 -14.375 {5 4}   {6 1}    normal
    -1 -22.49 {5 28}   {5 8}    normal
    -1 -30.15 {5 42}   {5 44}   wide
    -1 -37.81 {5 42}   {}       wide
    -1 -45.47 {5 42}   {}       wide
    -1 -53.13 {5 42}   {}       wide
}
set yins {}
foreach {t cy pspec nspec band_name} $rows {
    lappend yins [inverter $t $cy $pspec $nspec [set $band_name]]
}
lassign $yins yin1 yin2 yin3 yin4 yin5 yin6 yin7 yinb1 yinb2 yinb3 yinb4 yinb5 yinb6 yinb7

# Outputs: one trunk per inverter, from its via2 (centre offset off) up to
# the next input; the last inverter drives a wide sheet
foreach {t cy y2 off} [list 1 2.33 $yin1 0.27  1 7.24 $yin2 0.24  1 14.105 $yin3 1.25  1 22.22 $yin4 1.25 \
                           -1 -3.0 $yinb1 0.0  -1 -7.51 $yinb2 0.24  -1 -14.375 $yinb3 1.25  -1 -22.49 $yinb4 1.25] {
    if {$off > 1} {
        via2 -0.3 [expr {$cy + $t * 0.6}] 0.3 [expr {$cy + $t * 1.9}]
        set y1 [expr {$cy + $t * 0.575}]
    } else {
        dot via2 0 [expr {$cy + $t * $off}] 0.28
        set y1 [expr {$cy + $t * ($off - 0.165)}]
    }
    rect m3 -0.5 $y1 0.5 [expr {$y2 + $t * 0.2}]
}
foreach t {1 -1} cy {29.88 -30.15} {
    foreach row {0 1 2 3} {
        set y [expr {$cy + $t * $row * 7.66}]
        via2 [expr {[strip $xp 42 0.48 1] + 0.2}] [expr {$y + $t * 1.55}] 0.2 [expr {$y + $t * 2.05}]
    }
    via2 -0.2 [expr {$cy + $t * 1.55}] [expr {[strip $xn 44 0.48 43] - 0.2}] [expr {$cy + $t * 2.05}]
    rect m3 -21.5 [expr {$cy + $t * 0.2}] 21.5 [expr {$t * 59.5}]
}
foreach t {1 -1} y1 [list $yin4 $yinb4] y2 [list $yin7 $yinb7] {
    set xg [expr {$xp - 10.65}]
    rect m3 [expr {$xg - 0.3}] [expr {$y1 - $t * 0.2}] [expr {$xg + 0.3}] [expr {$y2 + $t * 0.2}]
}

# Phase split: M4 and M3 pass ckg to split_a, M1 and M2 invert it to split_b
place [lvname p 2 1] $xp 2.33
place [lvname n 0.8 1] $xn 2.33
set xg4 [gate p $xp 2.33 2 1]
gate n $xn 2.33 0.8 1
foreach x [list [expr {$xp - 0.22}] [expr {$xn + 0.22}]] {
    via1 [expr {$x - 0.13}] 2.44 [expr {$x + 0.13}] 2.7
}
rect m2 [expr {$xp - 0.38}] 2.41 [expr {$xn + 0.38}] 2.78
foreach x [list [expr {$xp + 0.22}] [expr {$xn - 0.22}]] {
    via1 [expr {$x - 0.13}] 1.96 [expr {$x + 0.13}] 2.22
}
rect m2 [expr {$xp + 0.06}] 1.88 [expr {$xn - 0.06}] 2.25
via2 -1.54 1.93 -1.26 2.21

# M4 gate to vss, M3 gate to vdd
rect m1 -25.315 2.18 $xg4 2.48
dot via1 [expr {$xn + 0.79}] 1.7
rect m2 [expr {$xn + 0.605}] 0.835 [expr {$xn + 0.975}] 1.86
dot via2 [expr {$xn + 0.79}] 1.02 0.28
rect m3 [expr {$xn + 0.6}] -0.45 [expr {$xn + 0.98}] 1.185
dot via3 [expr {$xn + 0.79}] 0 0.32

place [lvname p 1.2 1] $xp -3.0
place [lvname n 0.42 1] $xn -3.0
gate p $xp -3.0 1.2 1
gate n $xn -3.0 0.42 1
set yinc [expr {-3.0 + 1.035 + 0.45}]
set xl [gate_in p $xp -3.0 1.2 1 -1 $yinc]
set xr [gate_in n $xn -3.0 0.42 1 -1 $yinc]
drain_source p $xp -3.0 1.2 1 -1 {-0.13 0.13 -0.16 0.16}
drain_source n $xn -3.0 0.42 1 -1 {-0.13 0.13 -0.16 0.16}
rect m3 [expr {$xl - 0.165}] [expr {$yinc - 0.2}] [expr {$xr + 0.165}] [expr {$yinc + 0.2}]

# ckg: from the pass gate's sources to the inverter's gates, out on m4
rect m3 -1.8 [expr {$yinc - 0.2}] -1.0 2.235
via3 -1.56 1.14 -1.24 1.46
rect m4 -26.0 1.0 -1.24 1.6

# Supply chains through the ring lines: {cy ring half height} from below
set pring {-53.13 3.33 -45.47 3.33 -37.81 3.33 -30.15 3.33 -22.49 3.33 -14.375 3.33 -7.51 2.08
           -3.0 1.43 2.33 1.83 7.24 2.08 14.105 3.33 22.22 3.33 29.88 3.33 37.54 3.33 45.2 3.33 52.86 3.33}
set nring {-30.15 3.285 -22.49 3.285 -14.375 3.785 -7.51 1.185 -3.0 0.995 2.33 1.185
           7.24 1.185 14.105 3.785 22.22 3.285 29.88 3.285}
foreach x [list $xp $xn] list [list $pring $nring] {
    for {set i 0} {$i + 3 < [llength $list]} {incr i 2} {
        lassign [lrange $list $i [expr {$i + 3}]] cy1 ry1 cy2 ry2
        chain $x [expr {$cy1 + $ry1}] [expr {$cy2 - $ry2}]
    }
}
chain $xn [expr {29.88 + 3.285}] 58.0
chain $xn -58.0 [expr {-30.15 - 3.285}]

# vdd: from the PMOS ring chain up to m4, out to the stages
dot via1 $xp 0
rect m2 [expr {$xp - 0.16}] -0.2 [expr {$xp + 1.0}] 0.2
via2 [expr {$xp + 0.55}] -0.14 [expr {$xp + 0.83}] 0.14
rect m3 [expr {$xp + 0.5}] -0.2 [expr {$xp + 1.9}] 0.2
via3 [expr {$xp + 1.45}] -0.16 [expr {$xp + 1.77}] 0.16
rect m4 [expr {$xp + 1.445}] -0.6 26.0 0.6

# ============================================================================
# Core
# ============================================================================
load tb_pump_core
place tb_clkdrv $drv_x 0
for {set k 0} {$k < 4} {incr k} {
    place tb_pump_stage [expr {$k * $stage_w}] 0
}

# Straps: ph above the stages and phb below, each fed by a riser over the
# driver. From the driver's output to the far end of a strap is 335 um of
# riser 58 um wide and 293 um of strap 15 um wide, 25.3 squares of m3 at
# 0.047 ohm/sq or 1.19 ohm. The C1 and C2 bottom-plate sheets lie in
# parallel with the strap and lower this further.
foreach side {1 -1} {
    set ::side $side
    srect m3 $core_x0 59.0 0.5 $cap_top
    srect m3 $core_x0 $cap_top $core_x1 [expr {$cap_top + $strap_w}]
}
set side 1

# vdd into stage 1, pump1 to pump3 between stages, vhv out of stage 4
rect m4 [expr {$drv_x + 25.9}] -0.6 [expr {$trunk(in) + 0.4}] 0.6
for {set k 0} {$k < 4} {incr k} {
    set x1 [expr {$k * $stage_w + $trunk(out) - 0.4}]
    set x2 [expr {$k < 3 ? ($k + 1) * $stage_w + $trunk(in) + 0.4 : $core_x1}]
    rect m4 $x1 -0.6 $x2 0.6
}
rect m4 $core_x0 1.0 [expr {$drv_x - 25.9}] 1.6

# ============================================================================
# Labels
# ============================================================================
label_at vdd  m4 -3.0 0
label_at vss  m1 [expr {$drv_x + 25.2}] 10.0
label_at ckg  m4 [expr {$core_x0 + 0.5}] 1.3
label_at vhv  m4 [expr {$core_x1 - 1.0}] 0
label_at ph   m3 100.0 [expr {$cap_top + 7.5}]
label_at phb  m3 100.0 [expr {-$cap_top - 7.5}]
for {set k 1} {$k < 4} {incr k} {
    label_at pump$k m4 [expr {$k * $stage_w}] 0
}
for {set k 1} {$k <= 4} {incr k} {
    set x0 [expr {($k - 1) * $stage_w}]
    label_at fly${k}_a   m3 [expr {$x0 + $trunk(a)}] [expr {$yp - 8.8}]
    label_at fly${k}_b   m3 [expr {$x0 + $trunk(b)}] [expr {8.8 - $yp}]
    label_at pwell${k}_a m1 [expr {$x0 + $xc}] [expr {$yn - 5.965}]
    label_at pwell${k}_b m1 [expr {$x0 + $xc}] [expr {5.965 - $yn}]
    label_at nwell${k}_a m2 [expr {$x0 + $xc - 6.0}] $yp
    label_at nwell${k}_b m2 [expr {$x0 + $xc - 6.0}] [expr {-$yp}]
    label_at dnw$k       m1 [expr {$x0 + $xc - 8.7}] 0
}

gds write $out/tb_pump_core.gds
quit -noprompt
