load "scripts/plots/style.gp"

set xlabel "Time (us)"
set ylabel "Differential output (mV)"
set y2label "Output common mode (V)"
set xrange [0:4]
set y2range [0:1.6]
set ytics nomirror
set y2tics
set key top left reverse Left width 2

set arrow from 1, graph 0 to 1, graph 1 nohead lc rgb "#888888" dt 3
set label "enable" at 0.97, graph 0.55 right

plot data index 0 using 1:2 with lines lt 1 lw 1 title "output", \
     data index 0 using 1:3 axes x1y2 with lines lt 3 lw 2 title "common mode"
