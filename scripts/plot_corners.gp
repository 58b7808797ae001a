set terminal pngcairo size 800,440 font ",10" noenhanced
set output image
set multiplot layout 1,2 title "'1' margin and '0' time at each corner: extracted column (bars) and model (points)\nff_hot at 1.0 V and 70 C, the others at 0.8 V"

set style data histogram
set style fill solid 0.5 border -1
set boxwidth 0.6
set grid ytics
set xtics rotate by -30
set key below horizontal

# blank lines between corners would restart the point count, so they are dropped before plotting
rows = sprintf("< grep -v '^$' %s", data)

set ylabel "'1' level less trip point at the latch instant (mV)"
set yrange [0:*]
plot rows using 0:(1000 * ($5 - $7)):xtic(1) with boxes lc rgb "#4a90c2" title "transistors", \
     rows using 0:(1000 * ($6 - $7)) with points pt 7 ps 1.2 lc rgb "#c0392b" title "model"

set ylabel "'0' time, RWL to RBL at the trip point (ns)"
plot rows using 0:8:xtic(1) with boxes lc rgb "#4a90c2" title "transistors", \
     rows using 0:9 with points pt 7 ps 1.2 lc rgb "#c0392b" title "model"

unset multiplot
