# Plots for the README, from the folder of a signoff run at tt.
# gnuplot -e "run='build/signoff/timba/spec'" doc/plots.gp
# gnuplot -e "run='build/signoff/timba/spec'; only='lock'" doc/plots.gp

if (!exists("run")) run = 'build/signoff/timba/spec'
if (!exists("only")) only = 'all'
set terminal pngcairo size 800,480 font ",10"
set grid

# TUNING CURVES
if (only eq 'all' || only eq 'tuning') {
    set output 'doc/tuning.png'
    set title 'Oscillator tuning, 16 bands, tt (blocks bench, extracted tank)'
    set xlabel 'vctrl (V)'
    set ylabel 'frequency (GHz)'
    set key off
    set object 1 rect from 0.30,6.20 to 0.85,6.50 fc rgb '#e8e8e8' behind
    plot for [band=0:15] run.'/blocks/tt/tuning.txt' using ($1 == band ? $2 : 1/0):3 with linespoints lw 1.5 pt 7 ps 0.5
    unset object 1
}

# LOCK TRANSIENT
if (only eq 'all' || only eq 'lock') {
    set output 'doc/lock.png'
    set title 'Settling run at tt from 30 mV and 100 ps off lock, and a 20 ps step at 1.4 us: control voltage (loop bench, behavioural oscillator and divider)'
    set xlabel 'time (us)'
    set ylabel 'vctrl (V)'
    set key off
    plot run.'/loop/tt/settle/settle.txt' every 20 using ($1*1e6):4 with lines lw 1
}
