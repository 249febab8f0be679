set terminal pngcairo size 640,420 font ",10"
set output out
set xlabel "trim code"
set ylabel "frequency (MHz)"
set xrange [-1:32]
set xtics 0,4,32
set grid
set key left top
set title "1.2 V, 27 C: points transistors, lines the model"
set arrow from -1,100 to 32,100 nohead dashtype 2 lc rgb "gray40"
plot data."/model_code_slow.dat" using 1:2 with lines lc rgb "#1f5fa8" notitle, \
     data."/model_code_tt.dat" using 1:2 with lines lc rgb "#2a8a2a" notitle, \
     data."/model_code_fast.dat" using 1:2 with lines lc rgb "#b8401f" notitle, \
     data."/trim_slow.dat" using 1:2 with points pt 7 lc rgb "#1f5fa8" title "slow (ss, wcs)", \
     data."/trim_tt.dat" using 1:2 with points pt 5 lc rgb "#2a8a2a" title "tt", \
     data."/trim_fast.dat" using 1:2 with points pt 9 lc rgb "#b8401f" title "fast (ff, bcs)"
