# ----------------------------------------------------------------------------
# plot_curves.tcl   datasheet curves from the sign-off runs
# ----------------------------------------------------------------------------
# Run from the project root: tclsh scripts/plot_curves.tcl [SPEC_FOLDER]
# SPEC_FOLDER holds the run folders of `signoff run signoff/therapyboost.toml`
# (build/signoff/therapyboost/spec by default).

set spec   [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/therapyboost/spec"}]
set out    doc
set style  {set terminal pngcairo size 640,360 font "Sans,9"
set grid lc rgb "#dddddd"
set key top left}

proc data {bench run file} {
    global spec
    set path $spec/$bench/$run/$file
    if {![file readable $path]} {
        puts stderr "plot_curves: $path is missing"
        exit 1
    }
    return $path
}

proc plot {name script} {
    global out style
    set handle [open "| gnuplot" w]
    puts $handle $style
    puts $handle "set output '$out/$name.png'"
    puts $handle $script
    if {[catch {close $handle} message]} {
        puts stderr "plot_curves: gnuplot failed on $name: $message"
        exit 1
    }
    puts "wrote $out/$name.png"
}

# ============================================================================
# Start-up
# ============================================================================
# wrdata writes a time column before each vector.
set lines [list]
foreach corner {tt ss ff} colour {"#1f77b4" "#d62728" "#2ca02c"} {
    lappend lines "'[data startup $corner startup_curve.dat]' using (\$1*1e6):2 with lines lw 1.5 lc rgb '$colour' title 'vhv, $corner'"
}
plot curve_startup "set xlabel 'time (us)'
set ylabel 'rail (V)'
set yrange \[0:7\]
plot [join $lines ,]"

# ============================================================================
# Regulation ripple at 100 uA
# ============================================================================
set lines [list]
foreach corner {tt ss ff} colour {"#1f77b4" "#d62728" "#2ca02c"} {
    lappend lines "'[data reg ${corner}_iload_0.0001 reg_curve.dat]' using (\$1*1e6):2 with lines lw 1.2 lc rgb '$colour' title 'vhv, $corner'"
}
plot curve_ripple "set xlabel 'time (us)'
set ylabel 'rail (V)'
set xrange \[8:16\]
set yrange \[5.8:6.2\]
plot [join $lines ,]"

# ============================================================================
# Pulse
# ============================================================================
set pulse [data pulse tt pulse_curve.dat]
plot curve_pulse "set xlabel 'time (us)'
set ylabel 'voltage (V)'
set y2label 'electrode current (uA)'
set y2tics
set ytics nomirror
set yrange \[0:7\]
set y2range \[0:140\]
set key bottom right
plot '$pulse' using (\$1*1e6):2 with lines lw 1.5 lc rgb '#1f77b4' title 'vhv', \\
     '$pulse' using (\$1*1e6):4 with lines lw 1.5 lc rgb '#d62728' title 'elec', \\
     '$pulse' using (\$1*1e6):(\$6*1e6) axes x1y2 with lines lw 1.2 lc rgb '#2ca02c' title 'current'"

# ============================================================================
# Sink current against output voltage
# ============================================================================
set lines [list]
foreach corner {tt ss ff} colour {"#1f77b4" "#d62728" "#2ca02c"} {
    lappend lines "'[data sink $corner sink_curve.dat]' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner'"
}
plot curve_sink "set xlabel 'elec (V)'
set ylabel 'sink current (uA)'
set yrange \[90:102\]
set key bottom right
plot [join $lines ,]"

# ============================================================================
# Model against transistors
# ============================================================================
# The model bench's transistor start-up stops at the first trip.
set transistors [data model tt startup_rail]
set model       [data model tt startup_model.dat]
plot curve_model "set xlabel 'time (us)'
set ylabel 'rail (V)'
set yrange \[0:7\]
plot '$transistors' using (\$1*1e6):2 with lines lw 2 lc rgb '#1f77b4' title 'transistors (tt)', \\
     '$model' using 1:2 with lines lw 1.2 dt 2 lc rgb '#d62728' title 'model (tt)'"
