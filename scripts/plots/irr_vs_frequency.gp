load "scripts/plots/style.gp"

set xlabel "Frequency (MHz)"
set ylabel "Image rejection (dB)"
# band edges in MHz, 3 to 5 unless given
if (!exists("band_start")) band_start = 3
if (!exists("band_stop")) band_stop = 5
set xrange [band_start:band_stop]
set yrange [20:*]
set key top center

plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines title word(corners, i), \
     25 with lines lt 4 title "limit 25 dB", \
     28 with lines lc rgb "#888888" dt 3 title "stretch 28 dB"
