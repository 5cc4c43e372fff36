# Training trace of the logic on the link model
if (!exists("datafile")) datafile = "build/model_run/training.dat"
if (!exists("outfile")) outfile = "doc/img/training_trace.png"

set terminal pngcairo size 720,420 font ",10"
set output outfile

set xlabel "Word (3.2 ns)"
set ylabel "Code"
set yrange [-3:130]
set ytics 16
set grid
set key bottom right

# codes, and the sequencer state on its own axis
set y2label "Sequencer state"
set y2range [-0.5:6]
set y2tics ("RESET" 0, "TRIM" 1, "LOCK" 2, "CHECK" 3, "RUN" 4, "FAIL" 5)

plot datafile using 1:2 with steps lw 2 lc rgb "#a83a1f" title "DAC code", \
     datafile using 1:3 with steps lw 1 lc rgb "#1f5fa8" title "data interpolator code", \
     datafile using 1:5 axes x1y2 with steps lw 1 dt 2 lc rgb "black" title "state"
