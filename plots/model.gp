set terminal pngcairo size 640,420 font ",10"
set output out
set title "mid code, each corner at its own supply and temperature"
set ylabel "frequency (MHz)"
set xrange [-0.6:2.6]
set yrange [0:140]
set style fill solid 0.8 border -1
set boxwidth 0.35
set grid ytics
set key left top
plot data."/model.dat" using ($1-0.18):3:xtic(2) with boxes lc rgb "#1f5fa8" title "transistors, extracted core", \
     data."/model.dat" using ($1+0.18):4 with boxes lc rgb "#b8401f" title "Verilog-A model", \
     data."/model.dat" using ($1+0.18):($4+4):(sprintf("%.2f %%", $5)) with labels notitle
