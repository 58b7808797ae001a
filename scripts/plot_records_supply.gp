# usage: gnuplot -e "data='doc/records/supply.dat'; image='doc/plot_records_supply.png'" scripts/plot_records_supply.gp

if (!exists("data")) data = "doc/records/supply.dat"
if (!exists("image")) image = "doc/plot_records_supply.png"
corners = "tt ss_cold ff_hot fs_cold sf_cold"
colours = "black blue red dark-orange dark-green"

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 800,500 font ",9" noenhanced
} else {
    set terminal png size 800,500 noenhanced
}
set output image

set multiplot layout 1,3 title "Column model on the timing table's schedule, each corner at its own temperature; x on the axis: failed run or wrong read"
set xlabel "VDD (V)"
set xrange [0.675:1.025]
set xtics 0.1
set yrange [0:*]
set grid
set key top right

# columns: 2 vdd, 3 status, 11 access, 12 '1' margin, 13 '0' slack
set ylabel "access time, RWL to DOUT (ns)"
plot for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(3) eq "ok" ? column(11) : NaN) with linespoints lw 2 pt 7 ps 0.8 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(3) ne "ok" ? 0 : NaN) with points pt 2 ps 2 lw 2 lc rgb word(colours, i) notitle

unset key
set ylabel "'1' margin, RBL above the trip point at the latch instant (mV)"
plot for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(3) eq "ok" ? 1000 * column(12) : NaN) with linespoints lw 2 pt 7 ps 0.8 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(3) ne "ok" ? 0 : NaN) with points pt 2 ps 2 lw 2 lc rgb word(colours, i) notitle

set ylabel "'0' slack, RBX switching to the latch instant (ns)"
plot for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(3) eq "ok" ? column(13) : NaN) with linespoints lw 2 pt 7 ps 0.8 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(3) ne "ok" ? 0 : NaN) with points pt 2 ps 2 lw 2 lc rgb word(colours, i) notitle
unset multiplot
