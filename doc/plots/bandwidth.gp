# Trimmed bandwidth of the model over temperature and supply, one pair of lines a process
load "doc/plots/style.gp"
load data."/figures.gp"

set xlabel "Temperature (°C)"
set ylabel "Trimmed −3 dB bandwidth (kHz)"
set xrange [-45:110]
set xtics (-40, 27, 105)
set yrange [2 * floor((bw_lowest_khz < 72 ? bw_lowest_khz : 72) / 2) - 2 : 2 * ceil((bw_highest_khz > 88 ? bw_highest_khz : 88) / 2) + 2]
set ytics 2
set key outside right top

processes = "tt ss ff"
colours = "#1f5fa8 #c0392b #2e8b57"
count = words(supplies)

plot 72 with lines lw 2 lc rgb "#000000" title "Limits", \
     88 with lines lw 2 lc rgb "#000000" notitle, \
     76 with lines dt 2 lc rgb "#808080" title "Stretch", \
     84 with lines dt 2 lc rgb "#808080" notitle, \
     for [p = 1:3] for [v = 1:count] data."/bandwidth.dat" index ((p - 1) * count + v - 1) \
         with linespoints lw 2 pt 7 dt v lc rgb word(colours, p) \
         title sprintf("%s, %s V", word(processes, p), word(supplies, v))
