# Wideband response of the model at the trimmed code
load "doc/plots/style.gp"
load data."/figures.gp"

set xlabel "Input frequency (MHz)"
set ylabel "Gain from the input to a − b (dB)"
set logscale x
set xrange [0.1:20]
set xtics ("0.1" 0.1, "0.2" 0.2, "0.5" 0.5, "1" 1, "2" 2, "5" 5, "10" 10, "20" 20)
stats data."/wide.dat" using 2 nooutput
set yrange [10 * floor((STATS_min - 2) / 10) : 0]
set key top left

# Passbands at f0 and 3 f0
set arrow 1 from 4, graph 0 to 4, graph 1 nohead dt 3 lc rgb "#606060"
set arrow 2 from 12, graph 0 to 12, graph 1 nohead dt 3 lc rgb "#606060"
set label 1 "f0" at 4, graph 1.03 center
set label 2 "3 f0" at 12, graph 1.03 center

plot data."/wide.dat" with lines lw 2 lc rgb "#1f5fa8" title sprintf("Model, code %d", code), \
     divider_db with lines dt 2 lc rgb "#606060" title "Rsw / (Rleg + Rsw)"
