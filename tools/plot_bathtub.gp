# Bathtub of the jitter run on the link model
if (!exists("datafile")) datafile = "build/model_run/bathtub.dat"
if (!exists("outfile")) outfile = "doc/img/bathtub.png"

set terminal pngcairo size 640,420 font ",10"
set output outfile

set xlabel "Sampling phase from the trained instants (UI)"
set ylabel "Estimated BER"
set logscale y
set format y "10^{%L}"
set yrange [1e-30:1]
set xrange [-0.5:0.5]
set grid
set key bottom center

plot datafile using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "mean over every bit", \
     1e-12 with lines dt 2 lc rgb "#a83a1f" title "1e-12"
