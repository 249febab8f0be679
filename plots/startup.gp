set terminal pngcairo size 640,520 font ",10"
set output out
set multiplot layout 2,1
set grid
set xrange [0:4]
set format x ""
set ylabel "V"
set yrange [-0.1:1.4]
set key right center opaque
plot data."/startup.dat" using ($1*1e6):3 with lines lc rgb "#9aa8b8" title "clk", \
     data."/startup.dat" using ($1*1e6):2 with lines lw 2 lc rgb "#1f5fa8" title "supply source", \
     data."/startup.dat" using ($1*1e6):($4*10) with lines lw 2 lc rgb "#b8401f" title "bias resistor x10"
set format x "%g"
set xlabel "time (us)"
set ylabel "frequency (MHz)"
set autoscale y
set key right bottom
plot data."/startup_freq.dat" using 1:2 with points pt 7 ps 0.4 lc rgb "#2a8a2a" title "each clk period"
unset multiplot
