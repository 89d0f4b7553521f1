# Phase noise and bandwidth plots for the README, from the parameter folders of a signoff run.
# gnuplot -e "run='build/signoff/timba/spec'" doc/model_plots.gp
# Set corners='tt ff' for fewer corners, and trim='FILE' for a trim table other than the controller's.

if (!exists("run")) run = 'build/signoff/timba/spec'
if (!exists("corners")) corners = 'tt ss ff'
if (!exists("trim")) trim = 'rtl/timba_trim_table.svh'
tool = 'build/bin/timba_loop'
if (!exists("out")) out = 'build/plots'
system('mkdir -p '.out)
set terminal pngcairo size 720,440 font ",10"
set grid

# TABLES FROM THE MODEL
# Every corner must have its rows, so a missing folder stops the plots.
worst = ''
worst_rj = -1
do for [corner in corners] {
    params = run.'/blocks/'.corner.'/params'
    status = system(sprintf('%s rows %s --ref-floor-dbc -150 --trim-table %s --table %s/rows_%s.txt > %s/rows_%s.log 2>&1; echo $?', \
                            tool, params, trim, out, corner, out, corner))
    if (status ne '0') { print 'timba_loop rows failed for '.params; exit status 1 }
    rj = real(system(sprintf("sed -n 's/^rj_ps = //p' %s/rows_%s.log", out, corner)))
    if (rj > worst_rj) { worst_rj = rj; worst = corner }
}
status = system(sprintf('%s noise-table %s/blocks/%s/params %s/noise_%s.txt --ref-floor-dbc -150 --trim-table %s > /dev/null; echo $?', \
                        tool, run, worst, out, worst, trim))
if (status ne '0') { print 'timba_loop noise-table failed'; exit status 1 }

# BANDWIDTH AND MARGIN BY BAND
set output 'doc/bandwidth.png'
set multiplot layout 2,1 title 'Closed-loop bandwidth and phase margin after trim (model, blocks-bench parameters, extracted tank)'
set key outside right
set xrange [-0.5:15.5]
set xtics 1
set ylabel 'bandwidth (MHz)'
set yrange [4:14]
set object 1 rect from -0.5,6 to 15.5,12 fc rgb '#e8f0e8' behind
plot for [corner in corners] out.'/rows_'.corner.'.txt' using 1:10 with linespoints lw 1.5 pt 7 ps 0.6 title corner
unset object 1
set xlabel 'band'
set ylabel 'phase margin (deg)'
set yrange [45:70]
set arrow 1 from -0.5,50 to 15.5,50 nohead lc rgb '#c04040' dt 2
plot for [corner in corners] out.'/rows_'.corner.'.txt' using 1:11 with linespoints lw 1.5 pt 7 ps 0.6 title corner
unset arrow 1
unset multiplot

# PHASE NOISE BY SOURCE
reset
set terminal pngcairo size 720,440 font ",10"
set grid
set output 'doc/phase_noise.png'
set title sprintf('Output phase noise by source, %s, %.3f ps rms 10 kHz to 100 MHz (model estimate)', worst, worst_rj)
set logscale x
set format x '10^{%L}'
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set xrange [1e3:1e9]
set yrange [-170:-80]
set key top right
file = out.'/noise_'.worst.'.txt'
plot file using 1:2 with lines lw 1.5 title 'reference', \
     file using 1:3 with lines lw 1.5 title 'pump', \
     file using 1:4 with lines lw 1.5 title 'filter resistor', \
     file using 1:5 with lines lw 1.5 title 'oscillator', \
     file using 1:6 with lines lw 1.5 title 'dividers and PFD', \
     file using 1:7 with lines lw 1.5 title 'varactor bias', \
     file using 1:8 with lines lw 2.5 lc rgb 'black' title 'total'
