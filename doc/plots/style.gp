# Common look of the datasheet plots
set terminal pngcairo size 640,400 font "DejaVu Sans,10" linewidth 1.2
set output out
set encoding utf8
set style line 100 lc rgb "#dcdcdc" lw 0.8 dt 1
set grid back ls 100
set border lc rgb "#404040"
set key opaque Left reverse samplen 2.5 box lc rgb "#a0a0a0"
