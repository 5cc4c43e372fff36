# Channel loss plot
if (!exists("datafile")) datafile = "build/model/channel_loss.dat"
if (!exists("outfile")) outfile = "doc/img/channel_loss.png"

set terminal pngcairo size 640,400 font ",10"
set output outfile

set xlabel "Frequency (GHz)"
set ylabel "|S21| (dB)"
set xrange [0:20]
set yrange [-16:0]
set xtics 2
set grid
set key bottom left

# loss curves and the 5 GHz point
plot datafile using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "flex and stripline, 100 ohm ports", \
     datafile using 1:4 with lines lw 1 dt 2 lc rgb "#a83a1f" title "with 200 fF at each end", \
     datafile using 1:(abs($1 - 5.0) < 1e-6 ? $2 : 1/0) with points pt 7 ps 1.2 lc rgb "black" notitle, \
     datafile using 1:(abs($1 - 5.0) < 1e-6 ? $2 : 1/0):(sprintf("%.2f dB at 5 GHz", $2)) \
         with labels offset 6,1 notitle
