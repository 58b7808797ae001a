# usage: gnuplot -e "data='build/datasheet/leakage.dat'; image='doc/plot_leakage.png'" scripts/plot_leakage.gp

if (!exists("data")) data = "build/datasheet/leakage.dat"
if (!exists("image")) image = "doc/plot_leakage.png"
if (!exists("corners")) corners = "tt ff_hot"

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 720,480 font ",9" noenhanced
} else {
    set terminal png size 720,480 noenhanced
}
set output image

# columns of the table and their names
array parts[4] = [6, 8, 7, 9]
array names[4] = ["column", "cells", "periphery", "row drivers"]

set title "Standby current of one column of 64 bits, worst data pattern, tt at 0.8 V and ff_hot at 1.0 V\ncells: the column less a schematic periphery in the same state; row drivers: all 64 rows on VDDWL"
set xlabel "temperature (C)"
set ylabel "standby current per column (nA)"
set logscale y
set format y "%g"
set xrange [-5:75]
set xtics 0, 10, 70
set grid
set key bottom right maxrows 4 width -2

plot for [c = 1:words(corners)] for [p = 1:4] data using 3:(strcol(1) eq word(corners, c) ? column(parts[p]) : NaN) \
     with linespoints lw 2 dt c pt (c == 1 ? 7 : 6) lc p title sprintf("%s, %s", word(corners, c), names[p])
