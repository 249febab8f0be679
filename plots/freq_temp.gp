set terminal pngcairo size 640,420 font ",10"
set output out
set xlabel "temperature (C)"
set ylabel "frequency (MHz)"
set xrange [-45:90]
set grid
set key right center
set title "tt, mid code"
plot data."/temp_1.08.dat" using 1:2 with linespoints pt 7 lc rgb "#1f5fa8" title "1.08 V", \
     data."/temp_1.2.dat" using 1:2 with linespoints pt 5 lc rgb "#2a8a2a" title "1.2 V", \
     data."/temp_1.32.dat" using 1:2 with linespoints pt 9 lc rgb "#b8401f" title "1.32 V"
