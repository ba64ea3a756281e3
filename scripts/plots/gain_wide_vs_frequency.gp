load "scripts/plots/style.gp"

set xlabel "Frequency (MHz)"
set ylabel "Gain (dB)"
set xrange [40:60]
set yrange [4:*]
set key bottom center

plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines title word(corners, i), \
     6 with lines lt 4 title "limit 6 dB"
