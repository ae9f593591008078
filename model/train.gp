# ----------------------------------------------------------------------------
# train.gp   rail of the model over the 300 Hz train
# ----------------------------------------------------------------------------
# gnuplot -e "run='RUN_FOLDER'; out='PNG'" model/train.gp

if (!exists("run")) run = "build/train/spec/model/tt"
if (!exists("out")) out = "doc/train.png"

set terminal pngcairo size 720,520 font "Sans,9"
set output out
set multiplot layout 2,1 title "Model, 300 Hz train of 20 us, 100 uA pulses at tt (make train)"
set grid
set key bottom right

# ============================================================================
# Whole train
# ============================================================================
set title "lowest and highest vhv in each 50 us"
set xlabel "time (ms)"
set ylabel "vhv (V)"
set yrange [5.8:6.15]
plot run."/train.dat" using ($1*1e-3):2:3 with filledcurves lc rgb "#1f4e9c" title "vhv"

# ============================================================================
# Second pulse
# ============================================================================
set title "second pulse, sampled every 10 ns"
set xlabel "time from the pulse's start (us)"
set ylabel "vhv (V)"
set y2label "elec (V)"
set yrange [5.8:6.15]
set y2range [0:7]
set ytics nomirror
set y2tics
t0 = 50.0 + 1e6/300.0
plot run."/train_zoom.dat" using ($1 - t0):2 with lines lw 1 lc rgb "#1f4e9c" title "vhv", \
     run."/train_zoom.dat" using ($1 - t0):3 axes x1y2 with lines lw 1 lc rgb "#b04a1c" title "elec"

unset multiplot
