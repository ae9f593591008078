# ----------------------------------------------------------------------------
# tb_railcap.tcl   layout of the stacked rail capacitor
# ----------------------------------------------------------------------------
# Run from the project root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tb_railcap.tcl

set out build/layout
file mkdir $out
drc off
tech unlock *

# ============================================================================
# Floorplan
# ============================================================================
# um; the array's lower left corner is the origin
set cols      22
set rows      25
set pitch     31.3       ;# 30 um units, 1.3 um between plates
set width     [expr {$cols * $pitch}]
set height    [expr {$rows * $pitch}]

# Bleeder legs left of the array, their terminals at the foot
set bleed_top_x  -30.0   ;# vhv to mid
set bleed_bot_x  -70.0   ;# mid to vss
set bleed_y      300.0
set end_dx       16.185  ;# terminal from the leg's centre
set end_y        [expr {$bleed_y - 248.92}]
set ring_y       [expr {$bleed_y - 250.565}]

# Rows that carry the legs into the array's plates
set row_vhv  30.0        ;# met5
set row_vss  37.0        ;# met3
set row_mid  44.0        ;# met4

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

# Via stack from met1 up to the named metal, centred on a point
proc stack {x y top} {
    contact via1 m1 0.03 m2 0.03 $x $y 0.26
    if {$top eq "m2"} return
    contact via2 m2 0.045 m3 0.025 $x $y 0.28
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top eq "m3"} return
    contact via3 m3 0.03 m4 0.005 $x $y 0.32
    if {$top eq "m4"} return
    contact via4 m4 0.0 m5 0.12 $x $y 1.6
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
# Each unit comes with a strip on its right that lifts the bottom plate to
# the metal above. Stacked, that strip would join the two layers' plates,
# so it is cut away, and full sheets of met3, met4 and met5 join the plates
# instead. The upper unit's contacts may not stand over the lower unit's,
# so the lower unit contacts its plate on the left 40% and the upper unit
# on the right 40%.
device lower_unit sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ccov +40
box values 15.3um -15.5um 16.1um 15.5um
erase via3
erase m4

device upper_unit sky130_fd_pr__cap_mim_m3_2 w 30 l 30 ccov -40
box values 15.1um -15.6um 17.0um 15.6um
erase via4
erase m5

# 40 turns of 500 um, 20 mm in all
device bleeder sky130_fd_pr__res_high_po_0p35 w 0.35 l 500 nx 40 snake 1

# ============================================================================
# Stacked arrays
# ============================================================================
load tb_railcap
for {set col 0} {$col < $cols} {incr col} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {($col + 0.5) * $pitch}]
        set y [expr {($row + 0.5) * $pitch}]
        place lower_unit $x $y
        place upper_unit $x $y
    }
}

# vss bottom plates, mid plate, vhv top plates
foreach layer {m3 m4 m5} {
    rect $layer -1.0 -1.0 [expr {$width + 1.0}] [expr {$height + 1.0}]
}

# ============================================================================
# Bleeder
# ============================================================================
place bleeder $bleed_top_x $bleed_y
place bleeder $bleed_bot_x $bleed_y

# Terminal: mcon on the leg's li end, met1 down to its row
proc terminal {x row top} {
    contact mcon li 0.0 m1 0.06 $x $::end_y 0.17
    rect m1 [expr {$x - 0.25}] $row [expr {$x + 0.25}] [expr {$::end_y + 0.2}]
    stack $x $row $top
}
terminal [expr {$bleed_top_x + $end_dx}] $row_vhv m5
terminal [expr {$bleed_top_x - $end_dx}] $row_mid m4
terminal [expr {$bleed_bot_x + $end_dx}] $row_mid m4
terminal [expr {$bleed_bot_x - $end_dx}] $row_vss m3

# Guard rings to vss, from the middle of each ring's foot
foreach x [list $bleed_top_x $bleed_bot_x] {
    rect li [expr {$x - 0.3}] [expr {$ring_y - 1.2}] [expr {$x + 0.3}] $ring_y
    contact mcon li 0.0 m1 0.06 $x [expr {$ring_y - 0.8}] 0.17
    rect m1 [expr {$x - 0.25}] $row_vss [expr {$x + 0.25}] [expr {$ring_y - 0.6}]
    stack $x $row_vss m3
}

# Rows into the plates
rect m5 [expr {$bleed_top_x + $end_dx - 1.0}] [expr {$row_vhv - 1.5}] 0.0 [expr {$row_vhv + 1.5}]
rect m3 [expr {$bleed_bot_x - $end_dx - 0.5}] [expr {$row_vss - 1.0}] 0.0 [expr {$row_vss + 1.0}]
rect m4 [expr {$bleed_bot_x + $end_dx - 0.5}] [expr {$row_mid - 1.0}] 0.0 [expr {$row_mid + 1.0}]

# ============================================================================
# Labels
# ============================================================================
label_at vhv m5 [expr {$width - 5.0}] [expr {$height / 2.0}]
label_at mid m4 [expr {$width + 0.5}] [expr {$height / 2.0 + 5.0}]
label_at vss m3 [expr {$width + 0.5}] [expr {$height / 2.0 - 5.0}]

gds write $out/tb_railcap.gds
quit -noprompt
