load "scripts/plots/style.gp"

set multiplot layout 1,2
set ylabel "Image rejection (dB)"
set autoscale xfix

# The closed form of the mixer error alone is unbounded at zero error.
set yrange [*:*<60]
set key top right font ",8"

set xlabel "Mixer gain error (dB)"
plot for [i=2:4] gain_data using 1:i with lines lt (i - 1) title word("tt ss_cold ff_hot", i - 1), \
     gain_data using 1:5 with lines lt 4 title "closed form"

set xlabel "Mixer phase error (degrees)"
unset ylabel
plot for [i=2:4] phase_data using 1:i with lines lt (i - 1) title word("tt ss_cold ff_hot", i - 1), \
     phase_data using 1:5 with lines lt 4 title "closed form"

unset multiplot
