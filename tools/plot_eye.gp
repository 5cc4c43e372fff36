# Latch-input eye from the lane bench, for example:
#   gnuplot -e "data='RUN/latch_eye.dat'; output='doc/img/eye_typ.png'" tools/plot_eye.gp
if (!exists("data")) data = 'latch_eye.dat'
if (!exists("output")) output = 'doc/img/eye_typ.png'

set terminal pngcairo size 640,400 font ",10"
set output output
set xlabel "time from bit centre (ps)"
set ylabel "lap - lan (mV)"
set xrange [-100:100]
set grid
unset key
plot data every 2 using 1:2 with lines linecolor rgb "#1f5fa8" linewidth 0.5
