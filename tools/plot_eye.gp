# Latch-input eye from the lane bench, for example:
#   gnuplot -e "data='RUN/latch_eye.dat'; output='doc/img/eye_typ.png'; label='typical corner'" tools/plot_eye.gp
# The data file holds one trace of lap - lan a compared bit, 2 UI long around the bit centre.
if (!exists("data")) data = 'latch_eye.dat'
if (!exists("output")) output = 'doc/img/eye_typ.png'
if (!exists("label")) label = 'typical corner'

# libgd output without antialiasing keeps the file near 60 kB for some 270 traces
set terminal png size 640,400
set output output
set title sprintf("latch input lap - lan, transistor lane, %s, schematic", label)
set xlabel "time from bit centre (ps)"
set ylabel "lap - lan (mV)"
set xrange [-100:100]
set grid
unset key
plot data using 1:2 with lines linecolor rgb "#1f5fa8" linewidth 1
