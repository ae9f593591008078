# ----------------------------------------------------------------------------
# tb_divider.tcl   layout of the rail divider and its MIM ladder
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_divider.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um; the string's centre is the origin, its strips run along y
set strips     22         ;# 20 units and an end dummy on each side
set pitch      1.89       ;# strip pitch of the kit's generator
set pad_y      333.5      ;# end pads, centre
set track_y0   336.5      ;# first routing track past the guard ring
set track_dy   1.2
set lane_x0    23.0       ;# tap lanes between string and ladder
set lane_dx    1.5
set ladder_x0  31.0
set ladder_top 334.0

# MIM ladder: unit side of each element (8 units, 2 columns by 4 rows)
set unit_side  {23.06 20.31 18.07 16.46 15.62}
set gap_x      2.5
set gap_y      2.0
set margin     1.0        ;# sheet beyond the outer units
set landing    3.5        ;# lower sheet margin for the next element's vias
set sheet_gap  2.0

# Segments along the row, common-centroid over positions 0 to 19 (strip =
# position + 1): A B C D E E D C B A A B C D E E D C B A
set segments {A B C D E}
set start {A vhv B tap1 C tap2 D tap3 E fb}
set end   {A tap1 B tap2 C tap3 D fb E vss}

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

proc dot {kind x y {size 0.26}} {
    set half [expr {$size / 2.0}]
    $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

proc strip_x {strip} {
    return [expr {($strip - ($::strips - 1) / 2.0) * $::pitch}]
}

proc track_y {side index} {
    return [expr {$side * ($::track_y0 + $index * $::track_dy)}]
}

# A strip's end pad up to its track: via1 on the pad, m2 stub, via2
proc stub {strip side index} {
    set x [strip_x $strip]
    set yp [expr {$side * $::pad_y}]
    set yt [track_y $side $index]
    dot via1 $x $yp
    rect m2 [expr {$x - 0.2}] $yp [expr {$x + 0.2}] $yt
    dot via2 $x $yt 0.28
}

# A met3 track from x1 to x2
proc track {side index x1 x2} {
    set y [track_y $side $index]
    rect m3 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}

# ============================================================================
# Device cells
# ============================================================================
# The string is one generator call: 22 straight 665 um strips side by side
# in one guard ring, so every unit has the same ends and surroundings.
device res_hpo_w1p41_l665_x22 sky130_fd_pr__res_high_po_1p41 w 1.41 l 665 nx $strips guard 1
foreach plate $unit_side {
    device mim_w[string map {. p} $plate] sky130_fd_pr__cap_mim_m3_1 w $plate l $plate
}

load tb_divider
place res_hpo_w1p41_l665_x22 0 0

# ============================================================================
# String
# ============================================================================
# Segment k (0 for A) holds positions k, 9-k, 10+k and 19-k, joined in the
# order 9-k, k, 19-k, 10+k. Its two ends are then the tops of the two
# innermost of its strips, so the taps sit at the middle of the row, and the
# current runs down and up through two units each way.
set k 0
foreach segment $segments {
    set first  [expr {10 - $k}]
    set second [expr {1 + $k}]
    set third  [expr {20 - $k}]
    set fourth [expr {11 + $k}]
    set n [expr {$k + 1}]

    # unit<n>_1 and unit<n>_3 at the bottom, unit<n>_2 at the top
    stub $first -1 $k
    stub $second -1 $k
    track -1 $k [strip_x $second] [strip_x $first]
    label_at unit${n}_1 m3 [strip_x $second] [track_y -1 $k]
    stub $third -1 $k
    stub $fourth -1 $k
    track -1 $k [strip_x $fourth] [strip_x $third]
    label_at unit${n}_3 m3 [strip_x $third] [track_y -1 $k]
    stub $second 1 $k
    stub $third 1 $k
    track 1 $k [strip_x $second] [strip_x $third]
    label_at unit${n}_2 m3 [strip_x $third] [track_y 1 $k]

    set top_start($segment) $first
    set top_end($segment) $fourth
    incr k
}

# End dummies: both pads joined to the guard ring in li, so every terminal
# is on vss
foreach strip [list 0 [expr {$strips - 1}]] {
    set x [strip_x $strip]
    foreach side {1 -1} {
        rect li [expr {$x - 0.5}] [expr {$side * 334.4}] [expr {$x + 0.5}] [expr {$side * 335.2}]
    }
}

# ============================================================================
# Tap tracks
# ============================================================================
# Tracks 5 to 10 at the top, from the string's middle out to the lanes
array set tap_track {fb 5 tap3 6 tap2 7 tap1 8 vss 9 vhv 10}
array set lane {tap1 0 tap2 1 tap3 2 fb 3 vss 4}
foreach net {tap1 tap2 tap3 fb vss vhv} {
    set ends {}
    foreach {segment name} $start {
        if {$name eq $net} { lappend ends $top_start($segment) }
    }
    foreach {segment name} $end {
        if {$name eq $net} { lappend ends $top_end($segment) }
    }
    if {$net eq "vss"} { lappend ends [expr {$strips - 1}] }
    foreach strip $ends {
        stub $strip 1 $tap_track($net)
    }
    set x1 [strip_x [tcl::mathfunc::min {*}$ends]]
    if {$net eq "vhv"} {
        set x2 [expr {$ladder_x0 + 40.0}]
    } else {
        set x2 [expr {$lane_x0 + $lane($net) * $lane_dx}]
    }
    track 1 $tap_track($net) $x1 $x2
}

# ============================================================================
# MIM ladder
# ============================================================================
# Element n spans tap n-1 (top plates, m4) to tap n (bottom plates, one m3
# sheet). Each column's top plates share an m4 strap that rises past the
# element's top into the lower margin of the sheet above, where via3 joins
# it to that sheet; element 1's straps rise to the vhv track instead.
# Each unit's own m4 strip on its right holds its bottom plate, so the
# straps keep to the middle of the units.
set y $ladder_top
set n 0
foreach plate $unit_side {
    incr n
    set width  [expr {2 * $plate + $gap_x + 2 * $margin}]
    set height [expr {4 * $plate + 3 * $gap_y + $margin + $landing}]
    set sheet_top($n) $y
    set sheet_bottom($n) [expr {$y - $height}]
    rect m3 $ladder_x0 $sheet_bottom($n) [expr {$ladder_x0 + $width}] $y

    # The kit's unit has its plate 0.73 um left of its origin, beside the
    # bottom-plate strip.
    set cell mim_w[string map {. p} $plate]
    for {set col 0} {$col < 2} {incr col} {
        set xc [expr {$ladder_x0 + $margin + $plate / 2.0 + $col * ($plate + $gap_x)}]
        for {set row 0} {$row < 4} {incr row} {
            set yc [expr {$y - $margin - $plate / 2.0 - $row * ($plate + $gap_y)}]
            place $cell [expr {$xc + 0.73}] $yc
        }
        set y_low [expr {$y - $margin - 3.5 * $plate - 3 * $gap_y}]
        if {$n == 1} {
            set y_high [expr {[track_y 1 $tap_track(vhv)] + 0.3}]
        } else {
            set y_high [expr {$y + $sheet_gap + $landing - 0.5}]
        }
        rect m4 [expr {$xc - 2.0}] $y_low [expr {$xc + 2.0}] $y_high
        if {$n == 1} {
            dot via3 $xc [track_y 1 $tap_track(vhv)] 0.4
        } else {
            via3 [expr {$xc - 1.5}] [expr {$y + $sheet_gap + 0.8}] [expr {$xc + 1.5}] [expr {$y + $sheet_gap + $landing - 1.0}]
        }
    }
    set y [expr {$sheet_bottom($n) - $sheet_gap}]
}

# Lanes down to their sheets, met3 across into each sheet
foreach {net n} {tap1 1 tap2 2 tap3 3 fb 4 vss 5} {
    set x [expr {$lane_x0 + $lane($net) * $lane_dx}]
    set yt [track_y 1 $tap_track($net)]
    set ys [expr {($sheet_top($n) + $sheet_bottom($n)) / 2.0}]
    rect m2 [expr {$x - 0.25}] [expr {$ys - 0.3}] [expr {$x + 0.25}] [expr {$yt + 0.3}]
    dot via2 $x $yt 0.28
    dot via2 $x $ys 0.28
    rect m3 [expr {$x - 0.3}] [expr {$ys - 0.5}] [expr {$ladder_x0 + 1.0}] [expr {$ys + 0.5}]
}

# ============================================================================
# Labels
# ============================================================================
label_at vhv  m3 [expr {[strip_x $top_start(A)] + 0.5}] [track_y 1 $tap_track(vhv)]
label_at tap1 m3 [expr {[strip_x $top_end(A)] + 0.5}] [track_y 1 $tap_track(tap1)]
label_at tap2 m3 [expr {[strip_x $top_end(B)] + 0.5}] [track_y 1 $tap_track(tap2)]
label_at tap3 m3 [expr {[strip_x $top_end(C)] + 0.5}] [track_y 1 $tap_track(tap3)]
label_at fb   m3 [expr {[strip_x $top_end(D)] + 0.5}] [track_y 1 $tap_track(fb)]
label_at vss  m3 [expr {[strip_x $top_end(E)] + 0.5}] [track_y 1 $tap_track(vss)]

gds write $out/tb_divider.gds
quit -noprompt
