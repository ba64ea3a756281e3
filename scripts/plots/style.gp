set terminal pngcairo noenhanced size 640,400 font "sans,10" linewidth 1.5
set output output
set grid lc rgb "#d0d0d0"
set key box opaque
set linetype 1 lc rgb "#1f5fa8"
set linetype 2 lc rgb "#2a9d3a"
set linetype 3 lc rgb "#c0392b"
set linetype 4 lc rgb "#444444" dt 2
