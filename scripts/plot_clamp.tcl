# ----------------------------------------------------------------------------
# plot_clamp.tcl   pump current against the clamped rail
# ----------------------------------------------------------------------------
# Run from the project root: tclsh scripts/plot_clamp.tcl RUN_FOLDER
# RUN_FOLDER holds the pump_clamp runs of make clamp, one CORNER_vclamp_V
# folder a point.

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/plot_clamp.tcl RUN_FOLDER"
    exit 1
}
set runs [lindex $argv 0]
set data build/runs/clamp.dat
file mkdir [file dirname $data]

# ============================================================================
# Figures of each run
# ============================================================================
# A point with a missing or unparsed figure stops the plot.
proc figure {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\[-+0-9.e\]+)\$" $text -> value]} {
        puts stderr "plot_clamp: no $name in $log"
        exit 1
    }
    return $value
}

set handle [open $data w]
set points 0
foreach corner {tt ss ff} {
    puts $handle "# $corner: rail (V), current (mA)"
    set rows [list]
    foreach folder [glob -nocomplain -directory $runs ${corner}_vclamp_*] {
        set log $folder/run.log
        if {![file readable $log]} {
            puts stderr "plot_clamp: $log is missing"
            exit 1
        }
        lappend rows [list [figure $log rail_v] [figure $log clamp_ma]]
    }
    if {[llength $rows] < 7} {
        puts stderr "plot_clamp: $corner has [llength $rows] points, not 7"
        exit 1
    }
    foreach row [lsort -real -index 0 $rows] {
        puts $handle [join $row " "]
        incr points
    }
    puts $handle "\n"
}
close $handle

# ============================================================================
# Curve
# ============================================================================
set lines [list]
foreach corner {tt ss ff} colour {"#1f77b4" "#d62728" "#2ca02c"} index {0 1 2} {
    lappend lines "'$data' index $index using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb '$colour' title '$corner'"
}
set handle [open "| gnuplot" w]
puts $handle {set terminal pngcairo size 640,360 font "Sans,9"
set grid lc rgb "#dddddd"
set key bottom left
set xlabel 'rail (V)'
set ylabel 'current into the clamp (mA)'
set xrange [2.8:6.2]
set yrange [0:1.0]
set output 'doc/curve_clamp.png'}
puts $handle "plot [join $lines ,]"
if {[catch {close $handle} message]} {
    puts stderr "plot_clamp: gnuplot failed: $message"
    exit 1
}
puts "wrote doc/curve_clamp.png from $points points"
