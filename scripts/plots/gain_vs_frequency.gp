load "scripts/plots/style.gp"

set xlabel "Frequency (MHz)"
set ylabel "Gain (dB)"
set logscale x
set xrange [1:10]
set xtics (1, 2, 3, 4, 5, 7, 10)
set key bottom center

# BAND
set object 1 rectangle from 3, graph 0 to 5, graph 1 behind fillcolor rgb "#eeeeee" fillstyle solid noborder
set label "3 to 5 MHz" at 3.2, graph 0.94

plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines title word(corners, i)
