# ----------------------------------------------------------------------------
# tb_sink.tcl   layout of the cascoded 1:10 stimulation sink
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_sink.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um. The mirror row lies along y = 0, the routing channel above it and the
# cascodes, bias and switches above the channel, the MIM filter on the right.
set pitch     13.0       ;# mirror row column pitch
set columns   14         ;# two dummies, the replica, eleven units
set row_x0    -8.0       ;# mirror row guard ring
set row_x1    177.0
set row_y     20.5
set upper_y   70.0       ;# centre line of the upper devices
set upper_y0  45.0       ;# rings of the upper groups
set upper_y1  95.0
set mim_x     246.12     ;# MIM array centre
set mim_y     37.0

# Channel tracks (m3), one a net. Mirror nets lie low, so the upper groups'
# drops cross the mirror's rises only there.
array set track {
    vss 24 output_drain 25 input_drain 26 istim 27 pbias 28 vcb 29
    bias_tail 30 cascode_gate 31 off 32 on 33 comp 34 vdd 35
}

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
# Channel routing
# ============================================================================
# Every terminal is a via1 from which an m2 riser runs straight to its net's
# m3 track. Local m2 bars are listed too, and the script stops on any riser
# that would touch a riser or bar of another net.
set terminals {}
set bars {}

proc term {net x y} {
    dot via1 $x $y
    lappend ::terminals [list $net $x $y]
}

proc bar {net x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    lappend ::bars [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                              [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc overlap {a1 a2 b1 b2 margin} {
    return [expr {max($a1, $a2) + $margin > min($b1, $b2) && max($b1, $b2) + $margin > min($a1, $a2)}]
}

proc route {} {
    set clashes 0
    foreach a $::terminals {
        lassign $a net x y
        set yt $::track($net)
        foreach b $::terminals {
            lassign $b other bx by
            if {$other ne $net && abs($bx - $x) < 0.55 && [overlap $y $yt $by $::track($other) 0.35]} {
                puts stderr "tb_sink: $net riser at $x $y meets $other at $bx $by"
                incr clashes
            }
        }
        foreach b $::bars {
            lassign $b other x1 y1 x2 y2
            if {$other ne $net && $x > $x1 - 0.5 && $x < $x2 + 0.5 && [overlap $y $yt $y1 $y2 0.35]} {
                puts stderr "tb_sink: $net riser at $x $y crosses the $other bar"
                incr clashes
            }
        }
    }
    if {$clashes} { quit -noprompt }

    foreach a $::terminals {
        lassign $a net x y
        set yt $::track($net)
        rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
        dot via2 $x $yt 0.28
        lappend span($net) $x
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        set yt $::track($net)
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.2}]
        set ::middle($net) [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    }
}

# ============================================================================
# Device cells
# ============================================================================
set lvn sky130_fd_pr__nfet_01v8
set lvp sky130_fd_pr__pfet_01v8
set hvn sky130_fd_pr__nfet_g5v0d10v5

# Every low-voltage device has a tap ring of its own, as no diffusion may lie
# more than 15 um from a tap. The rings carry no metal, so risers and strip
# extensions pass over them.
device unit_w36  $lvn w 36  l 10 nf 1 topc 1 botc 0
device unit_w3p6 $lvn w 3.6 l 10 nf 1 topc 1 botc 0

# Cascodes: the ring is the p-well tap, with metal on its sides
device cascode_nf10 $hvn w 40 l 1 nf 10 topc 0 botc 1 viagl 100 viagr 100
device cascode_in   $hvn w 40 l 1 nf 1  topc 0 botc 1 viagl 100 viagr 100
device bias_head    $hvn w 12 l 1 nf 1  topc 0 botc 1 viagl 100 viagr 100

# Bias, switches and compensation
device dummy_w34 $lvn w 34  l 10   nf 1 topc 1 botc 0
device tail_w1p2 $lvn w 1.2 l 9.5  nf 1 topc 1 botc 0
device lvn_w1    $lvn w 1   l 0.15 nf 1 topc 1 botc 0
device lvn_w2    $lvn w 2   l 0.15 nf 1 topc 1 botc 0
device lvp_w4    $lvp w 4   l 4    nf 1 topc 1 botc 0
device lvp_w2    $lvp w 2   l 0.15 nf 1 topc 1 botc 0
device lvp_w32   $lvp w 32  l 0.15 nf 1 topc 1 botc 0

# Twelve MIM units of 28.8 um, as in the schematic
device filter_mim sky130_fd_pr__cap_mim_m3_1 w 28.8 l 28.8 nx 4 ny 3

# ============================================================================
# Terminals of a one-finger device
# ============================================================================
# Device geometry from the generator: the diffusion is centred 0.155 um
# (nfet) or 0.18 um (pfet) below the origin, each strip lies 0.145 um
# outside the gate, and the gate contact sits just above the diffusion.
proc lv_geometry {kind w l} {
    set shift [expr {$kind eq "p" ? 0.18 : 0.155}]
    set bottom [expr {-$w / 2.0 - $shift}]
    set top [expr {$w / 2.0 - $shift}]
    set pad [expr {$top + ($kind eq "p" ? 0.205 : 0.16)}]
    return [list $bottom $top $pad [expr {$l / 2.0 + 0.145}]]
}

# Place a device of an upper group and drop its three terminals. Short
# channels have their strips too close for a via each, so these run out
# below the diffusion and step aside by 0.95 um.
proc lv_device {cell kind w l x y left gate right} {
    place $cell $x $y
    lassign [lv_geometry $kind $w $l] bottom top pad strip
    set gy [expr {$y + $pad + 0.16}]
    rect m1 [expr {$x - 0.16}] [expr {$y + $pad}] [expr {$x + 0.16}] [expr {$gy + 0.16}]
    term $gate $x $gy
    if {$l < 1} {
        set yb [expr {$y + $bottom}]
        foreach side {-1 1} net [list $left $right] {
            set xs [expr {$x + $side * $strip}]
            set xv [expr {$x + $side * 0.95}]
            rect m1 [expr {$xs - 0.115}] [expr {$yb - 0.62}] [expr {$xs + 0.115}] $yb
            rect m1 [expr {$xv - 0.16}] [expr {$yb - 0.62}] [expr {$xs + $side * 0.115}] [expr {$yb - 0.30}]
            term $net $xv [expr {$yb - 0.46}]
        }
    } else {
        set yv [expr {$y + $bottom + 0.3}]
        term $left [expr {$x - $strip}] $yv
        term $right [expr {$x + $strip}] $yv
    }
}

# ============================================================================
# Mirror row
# ============================================================================
# Columns: dummy, replica, five outputs, the input, five outputs, dummy.
# The input sits on the outputs' centroid. The replica only sets the cascode
# bias, so it takes an end of the row whole: two halves of W 1.8 carried
# 11% less current than the one device and lowered the bias.
# Every unit has its source strip on the left.
load tb_sink
set row_units {dummy replica out out out out out in out out out out out dummy}
lassign [lv_geometry n 36 10] bottom top pad strip

for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch}]
    set role [lindex $row_units $c]
    set xl [expr {$x - $strip}]
    set xr [expr {$x + $strip}]
    if {$role eq "replica"} {
        place unit_w3p6 $x 0
        lassign [lv_geometry n 3.6 10] small_bottom small_top small_pad
        rect m1 [expr {$x - 0.3}] $small_pad [expr {$x + 0.3}] 18.6
        rect m1 [expr {$xl - 0.115}] -14.3 [expr {$xl + 0.115}] $small_bottom
        rect m1 [expr {$xr - 0.115}] -3.0 [expr {$xr + 0.115}] $small_bottom
        term pbias $xr -2.7
    } else {
        place unit_w36 $x 0
    }
    dot via1 $xl -14.0
    switch $role {
        dummy {
            rect m1 [expr {$x - 0.3}] -14.3 [expr {$x + 0.3}] [expr {$pad + 0.23}]
            dot via1 $x -14.0
            dot via1 $xr -14.0
        }
        out { dot via1 $xr 5.0 }
        in  { term input_drain $xr 17.3 }
    }
}

# Gates of the units and the replica
rect m1 [expr {$pitch - 4.98}] 18.0 [expr {12 * $pitch + 4.98}] 18.6
term istim [expr {7 * $pitch}] 18.3

# Sources and dummies to vss, output drains to one bar
bar vss [expr {$row_x0 - 0.2}] -14.4 [expr {$row_x1 + 0.2}] -13.6
bar output_drain [expr {2 * $pitch + $strip - 0.2}] 4.6 [expr {12 * $pitch + $strip + 0.2}] 5.4
term output_drain [expr {6 * $pitch}] 5.0

# Substrate ring (vss); the routine fills it with p-well, taken out
set row_w [expr {$row_x1 - $row_x0}]
set row_xc [expr {($row_x0 + $row_x1) / 2.0}]
box values ${row_xc}um 0um ${row_xc}um 0um
sky130::guard_ring $row_w [expr {2 * $row_y}] [dict merge $sky130::ruleset \
    [dict create plus_diff_type psd plus_contact_type psc sub_type pwell \
         viagl 95 viagr 95 viagt 95 viagb 95]]
box values [expr {$row_x0 + 0.5}]um [expr {0.5 - $row_y}]um [expr {$row_x1 - 0.5}]um [expr {$row_y - 0.5}]um
erase pwell
dot via1 $row_x0 -14.0
dot via1 $row_x1 -14.0
term vss -2.0 $row_y

# ============================================================================
# Cascodes in deep n-well
# ============================================================================
# Three p-wells, each the body of its devices: bias_tail (Mhb),
# input_drain (Mcin) and output_drain (the ten output cascodes as one
# ten-finger device). n-well strips part them and join the ring, which
# ties the deep n-well to vdd.
set xh 0.0
set xi 10.0
set xc 30.0
set yu $upper_y

box values 18um ${yu}um 18um ${yu}um
sky130::guard_ring 46 [expr {$upper_y1 - $upper_y0}] [dict merge $sky130::ruleset \
    [dict create plus_diff_type mvnsd plus_contact_type mvnsc sub_type dnwell \
         guard_sub_type nwell guard_sub_surround 0.75 viagl 95 viagr 95 viagt 95 viagb 95]]
rect nwell 3.5 $upper_y0 6.5 $upper_y1
rect nwell 13.5 $upper_y0 19.5 $upper_y1
term vdd -3.0 $upper_y0

# Mhb: diode from vcb down to bias_tail
place bias_head $xh $yu
set ys [expr {$yu - 5.845 + 1.0}]
term bias_tail [expr {$xh - 0.645}] $ys
term vcb [expr {$xh + 0.645}] $ys
rect m1 [expr {$xh - 0.16}] [expr {$yu - 6.325}] [expr {$xh + 0.16}] [expr {$yu - 6.005}]
term vcb $xh [expr {$yu - 6.165}]
term bias_tail [expr {$xh - 1.315}] $ys

# Mcin: istim down to input_drain, gate on vcb
place cascode_in $xi $yu
set ys [expr {$yu - 19.845 + 1.0}]
term input_drain [expr {$xi - 0.645}] $ys
term istim [expr {$xi + 0.645}] $ys
rect m1 [expr {$xi - 0.16}] [expr {$yu - 20.325}] [expr {$xi + 0.16}] [expr {$yu - 20.005}]
term vcb $xi [expr {$yu - 20.165}]
term input_drain [expr {$xi - 1.315}] $ys

# Output cascodes: even strips output_drain, odd strips elec
place cascode_nf10 $xc $yu
set ytop [expr {$yu + 20.155 - 1.0}]
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xc + ($k - 5) * 1.29}]
    if {$k % 2} { dot via1 $x $ytop } else { dot via1 $x $ys }
}
bar output_drain [expr {$xc - 6.65}] [expr {$ys - 0.2}] [expr {$xc + 6.65}] [expr {$ys + 0.2}]
bar elec [expr {$xc - 5.36}] [expr {$ytop - 0.5}] [expr {$xc + 5.36}] [expr {$ytop + 0.5}]
rect m1 [expr {$xc - 6.285}] [expr {$yu - 20.235}] [expr {$xc + 6.285}] [expr {$yu - 20.005}]
rect m1 [expr {$xc + 0.485}] [expr {$yu - 20.325}] [expr {$xc + 0.805}] [expr {$yu - 20.005}]
term cascode_gate [expr {$xc + 0.645}] [expr {$yu - 20.165}]
term output_drain [expr {$xc - 1.29}] $ys

# Cascode p-well tap: its body returns through the mirror
term output_drain [expr {$xc - 7.12}] [expr {$ys - 1.0}]

# ============================================================================
# Bias, switches and compensation
# ============================================================================
# n-channel group in a substrate ring (vss)
box values 79um ${yu}um 79um ${yu}um
sky130::guard_ring 68 [expr {$upper_y1 - $upper_y0}] [dict merge $sky130::ruleset \
    [dict create plus_diff_type psd plus_contact_type psc sub_type pwell \
         viagl 95 viagr 95 viagt 95 viagb 95]]
box values 45.5um [expr {$upper_y0 + 0.5}]um 112.5um [expr {$upper_y1 - 0.5}]um
erase pwell
term vss 49.5 $upper_y0

# Mdum1 to Mdum3: source and drain on comp, gate on the mirror node
foreach x {52 65 78} {
    lv_device dummy_w34 n 34 10 $x $yu comp istim comp
}
lv_device tail_w1p2 n 1.2 9.5 92 $yu bias_tail vcb vss
lv_device lvn_w1 n 1 0.15 100 $yu off on vss
lv_device lvn_w2 n 2 0.15 104 $yu cascode_gate off vss
lv_device lvn_w2 n 2 0.15 108 $yu comp on vss

# p-channel group in one n-well ring (vdd)
box values 140um ${yu}um 140um ${yu}um
sky130::guard_ring 44 [expr {$upper_y1 - $upper_y0}] [dict merge $sky130::ruleset \
    [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell \
         viagl 95 viagr 95 viagt 95 viagb 95]]
rect nwell 118 $upper_y0 162 $upper_y1
term vdd 120.0 $upper_y0

lv_device lvp_w4 p 4 4 122 $yu vdd pbias pbias
foreach x {129 136 143} {
    lv_device lvp_w4 p 4 4 $x $yu vdd pbias vcb
}
lv_device lvp_w2  p 2  0.15 148 $yu off on vdd
lv_device lvp_w32 p 32 0.15 153 $yu cascode_gate off vcb
lv_device lvp_w2  p 2  0.15 158 $yu comp on vdd

# ============================================================================
# Cascode bias filter
# ============================================================================
# Top plates (the wide m4 columns) join above the array, the bottom-plate
# strips below it, and each drops to its track on m4.
place filter_mim $mim_x $mim_y
set mim_top [expr {$mim_y + 45.6}]
set mim_bottom [expr {$mim_y - 45.6}]
foreach x1 {-62.725 -30.865 0.995 32.855} x2 {-34.315 -2.455 29.405 61.265} {
    rect m4 [expr {$mim_x + $x1}] $mim_top [expr {$mim_x + $x2}] [expr {$mim_top + 3.0}]
}
foreach x1 {-32.98 -1.12 30.74 62.6} {
    rect m4 [expr {$mim_x + $x1}] [expr {$mim_bottom - 3.0}] [expr {$mim_x + $x1 + 0.52}] $mim_bottom
}
set xv [expr {$row_x1 + 2.0}]
set xs [expr {$row_x1 + 0.5}]
rect m4 [expr {$xv - 0.5}] [expr {$mim_top + 2.0}] [expr {$mim_x + 61.265}] [expr {$mim_top + 3.0}]
rect m4 [expr {$xs - 0.5}] [expr {$mim_bottom - 3.0}] [expr {$mim_x + 63.12}] [expr {$mim_bottom - 2.0}]
rect m4 [expr {$xv - 0.5}] $track(vcb) [expr {$xv + 0.5}] [expr {$mim_top + 3.0}]
rect m4 [expr {$xs - 0.5}] [expr {$mim_bottom - 3.0}] [expr {$xs + 0.5}] $track(vss)
dot via3 $xv $track(vcb) 0.32
dot via3 $xs $track(vss) 0.32

# ============================================================================
# Routing and labels
# ============================================================================
route
rect m3 100.0 [expr {$track(vss) - 0.2}] [expr {$xs + 0.5}] [expr {$track(vss) + 0.2}]
rect m3 100.0 [expr {$track(vcb) - 0.2}] [expr {$xv + 0.5}] [expr {$track(vcb) + 0.2}]

foreach net [array names track] {
    label_at $net m3 $middle($net) $track($net)
}
label_at elec m2 $xc $ytop

gds write $out/tb_sink.gds
quit -noprompt
