# ashcap datasheet plot of the typical loop run
# Columns of loop_cycles.txt come in pairs (cycle, value): bit, 32-cycle mean,
# v and y held at the end of phase 3.
set terminal pngcairo size 720,540 font ",9"
set output pngfile
set multiplot layout 3,1 title "ashcap loop, +0.5 g, tt, charge integrator extracted"
set xrange [0:400]
set grid
set ylabel "bitstream mean"
set yrange [-1:1]
plot datafile using 1:4 with lines lw 1.5 title "32-cycle mean", 0.25 with lines dt 2 title "0.25"
unset yrange
set ylabel "v (mV)"
plot datafile using 1:6 with lines title "charge integrator vp - vn"
set ylabel "y (mV)"
set xlabel "cycle"
plot datafile using 1:8 with lines title "loop integrator yp - yn"
unset multiplot
