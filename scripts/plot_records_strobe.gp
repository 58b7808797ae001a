# usage: gnuplot -e "data='doc/records/strobe.dat'; image='doc/plot_records_strobe.png'" scripts/plot_records_strobe.gp

if (!exists("data")) data = "doc/records/strobe.dat"
if (!exists("image")) image = "doc/plot_records_strobe.png"
corners = "tt ss_cold ff_hot fs_cold sf_cold"
colours = "black blue red dark-orange dark-green"

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 800,500 font ",9" noenhanced
} else {
    set terminal png size 800,500 noenhanced
}
set output image

set multiplot layout 1,2 title "Column model at 0.8 V against the strobe delay, one characterisation a corner; x: a wrong or unknown read of that side"
set xlabel "strobe delay from the row select (ns)"
set xrange [8:42]
set xtics 5
set grid
set key bottom right

# columns: 4 strobe delay, 6 wrong '0' reads, 7 wrong '1' reads, 10 '1' margin, 11 '0' slack
set ylabel "'1' margin, RBL above the trip point at the latch instant (mV)"
set yrange [0:*]
plot for [i = 1:words(corners)] data using 4:(strcol(1) eq word(corners, i) ? 1000 * column(10) : NaN) with linespoints lw 2 pt 7 ps 0.6 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:words(corners)] data using 4:(strcol(1) eq word(corners, i) && column(7) > 0 ? 1000 * column(10) : NaN) with points pt 2 ps 2 lw 2 lc rgb word(colours, i) notitle

unset key
set ylabel "'0' slack, RBX switching to the latch instant (ns)"
set yrange [*:*]
plot for [i = 1:words(corners)] data using 4:(strcol(1) eq word(corners, i) ? column(11) : NaN) with linespoints lw 2 pt 7 ps 0.6 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:words(corners)] data using 4:(strcol(1) eq word(corners, i) && column(6) > 0 ? column(11) : NaN) with points pt 2 ps 2 lw 2 lc rgb word(colours, i) notitle, \
     0 with lines lc "black" lw 1 notitle
unset multiplot
