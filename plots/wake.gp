set terminal pngcairo size 640,640 font ",10"
set output out
set multiplot layout 3,1
set grid
set xrange [0:0.8]
set format x ""
set ylabel "V"
set yrange [-0.1:1.4]
set key right center opaque
set title "long power-down, from the operating point with pd high" offset 0,-0.5
plot data."/wake_long.dat" using ($1*1e6):3 with lines lc rgb "#9aa8b8" title "clk", \
     data."/wake_long.dat" using ($1*1e6):2 with lines lw 2 lc rgb "#1f5fa8" title "pd", \
     data."/wake_long.dat" using ($1*1e6):4 with lines lw 2 lc rgb "#b8401f" title "vrep", \
     data."/wake_long.dat" using ($1*1e6):5 with lines lw 2 lc rgb "#2a8a2a" title "x"
set title "100 ns power-down taken while running"
plot data."/wake_short.dat" using ($1*1e6):3 with lines lc rgb "#9aa8b8" title "clk", \
     data."/wake_short.dat" using ($1*1e6):2 with lines lw 2 lc rgb "#1f5fa8" title "pd", \
     data."/wake_short.dat" using ($1*1e6):4 with lines lw 2 lc rgb "#b8401f" title "vrep", \
     data."/wake_short.dat" using ($1*1e6):5 with lines lw 2 lc rgb "#2a8a2a" title "x"
unset title
set format x "%g"
set xlabel "time (us)"
set ylabel "frequency (MHz)"
set autoscale y
set key right bottom
plot data."/wake_long_freq.dat" using 1:2 with points pt 7 ps 0.5 lc rgb "#b8401f" title "each period, long", \
     data."/wake_short_freq.dat" using 1:2 with points pt 6 ps 0.5 lc rgb "#1f5fa8" title "each period, short"
unset multiplot
