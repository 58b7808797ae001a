# usage: gnuplot -e "data='build/datasheet/supply.dat'; image='doc/plot_supply.png'" scripts/plot_supply.gp

if (!exists("data")) data = "build/datasheet/supply.dat"
if (!exists("image")) image = "doc/plot_supply.png"
if (!exists("corners")) corners = "tt ss_cold ff_hot"

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 800,420 font ",9" noenhanced
} else {
    set terminal png size 800,420 noenhanced
}
set output image

set multiplot layout 1,2 title "Read of the column against supply, each corner at its own temperature (ff_hot at 70 C)\nlone points: 0.8 V at 70 C; x on the axis: failed point, wrong bits and no figure"
set xlabel "VDD (V)"
set xrange [0.65:1.05]
set xtics 0.1
set yrange [0:*]
set grid
set key top right

# a failed point has no figure, so it is marked on the axis
set ylabel "access time, RWL to DOUT (ns)"
plot for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) ? column(5) : NaN) with linespoints lw 2 pt (4 + i) lc i title word(corners, i), \
     for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(4) ne "ok" ? 0 : NaN) with points pt 2 ps 2 lw 2 lc i notitle

set ylabel "read energy (pJ)"
set key top left
plot for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) ? column(6) : NaN) with linespoints lw 2 pt (4 + i) lc i title word(corners, i), \
     for [i = 1:words(corners)] data using 2:(strcol(1) eq word(corners, i) && strcol(4) ne "ok" ? 0 : NaN) with points pt 2 ps 2 lw 2 lc i notitle
unset multiplot
