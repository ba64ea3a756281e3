load "scripts/plots/style.gp"

set logscale x
set xrange [15:400]
set xtics (20, 50, 100, 200, 300)
set xlabel "Output per tone (mV peak differential)"
set ylabel "IM3 (dBc)"
set key top left font ",8"

plot for [i=2:4] model_data using 1:i with linespoints lt (i - 1) pt 7 ps 0.5 title word("tt ss_cold ff_hot", i - 1)." (model)", \
     for [i=2:4] section_data using 1:i with points lt (i - 1) pt 6 ps 1.5 title word("tt ss_cold ff_hot", i - 1)." (transistors)", \
     -36 with lines lt 0 dt 2 title "limit -36 dBc at 100 mV"
