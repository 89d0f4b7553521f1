# Lock transient from enable, from the trace that the model part of the blocks bench writes.
# gnuplot -e "trace='build/signoff/timba/spec/blocks/tt/model/lock_trace.txt'; source='tt, blocks bench'" doc/lock_plot.gp

if (!exists("trace")) trace = 'build/signoff/timba/spec/blocks/tt/model/lock_trace.txt'
if (!exists("source")) source = 'tt, blocks bench'
set terminal pngcairo size 800,640 font ",10"
set output 'doc/lock_transient.png'
set grid
set key off
set lmargin 10
set xrange [0:*]

# Columns: time_us band vctrl_v phase_error_ps locked state
set multiplot layout 4,1 title 'Lock from enable at 6.4 GHz, loop model ('.source.')'
set format x ''
set ylabel 'band'
set yrange [-0.5:15.5]
set ytics 0,4,15
plot trace using 1:2 with steps lw 1.5

set ylabel 'vctrl (V)'
set yrange [0:1.2]
set ytics 0,0.3,1.2
plot trace using 1:3 with lines lw 1.2, 0.47 dt 2 lc rgb 'gray', 0.68 dt 2 lc rgb 'gray'

set ylabel 'phase error (ps)'
set yrange [-100:100]
set ytics -100,50,100
plot trace using 1:($4 > 100 ? 100 : ($4 < -100 ? -100 : $4)) with lines lw 1

set format x '%g'
set xlabel 'time from enable (us)'
set ylabel 'locked'
set yrange [-0.2:1.2]
set ytics 0,1,1
plot trace using 1:5 with steps lw 1.5
unset multiplot
