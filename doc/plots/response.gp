# Response near f0: model curve and transistor points at the trimmed code
load "doc/plots/style.gp"
load data."/figures.gp"

set xlabel "Offset from f0 = 4 MHz (kHz)"
set ylabel "Gain from the input to a − b (dB)"
set xrange [-150:150]
set xtics 50
set mxtics 5
stats data."/near.dat" using 2 nooutput
set yrange [2 * floor(STATS_min / 2) : 0]
set key bottom center

# Measured -3 dB points and bandwidth
edge = peak_db - 3
set arrow 1 from lower_khz, edge to upper_khz, edge heads size 4, 20 lc rgb "#606060"
set label 1 sprintf("%.1f kHz", bw_khz) at 0, edge + 0.6 center

plot data."/near.dat" with lines lw 2 lc rgb "#1f5fa8" title sprintf("Model, code %d", code), \
     data."/transistors.dat" with points pt 7 ps 1.3 lc rgb "#c0392b" title "Transistors", \
     edge with lines dt 2 lc rgb "#606060" title "−3 dB from the peak"
