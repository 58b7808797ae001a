# usage: gnuplot -e "data='build/datasheet/read_waveform.dat'; image='doc/plot_read_waveforms.png'" scripts/plot_waveforms.gp

if (!exists("data")) data = "build/datasheet/read_waveform.dat"
if (!exists("image")) image = "doc/plot_read_waveforms.png"
if (!exists("corners")) corners = "ss_cold fs_cold"

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 800,500 font ",9" noenhanced
} else {
    set terminal png size 800,500 noenhanced
}
set output image

# largest time step in the data, as the simulator took it
previous = 0.0
stats data using (gap = column(3) - previous, previous = column(3), gap) name "step" nooutput

set multiplot layout 2,1 title sprintf("Read of row 63 at 0.8 V: a '0' against all-1 (solid), a '1' against all-0 (dashed), gear, largest time step %.0f ps", 1000 * step_max)
set xrange [18:58]
set yrange [-0.05:0.9]
set ytics 0.2
set ylabel "V"
set grid
set key outside right top

do for [i = 1:words(corners)] {
    corner = word(corners, i)
    set title corner
    if (i == words(corners)) {
        set xlabel "time (ns)"
    } else {
        unset xlabel
    }
    plot data using 3:(strcol(1) eq corner && strcol(2) eq "zero" ? column(4) : NaN) with lines lw 2 lc rgb "#1f77b4" title "RBL", \
         data using 3:(strcol(1) eq corner && strcol(2) eq "zero" ? column(5) : NaN) with lines lw 2 lc rgb "#ff7f0e" title "RBX", \
         data using 3:(strcol(1) eq corner && strcol(2) eq "zero" ? column(6) : NaN) with lines lw 2 lc rgb "#2ca02c" title "DOUT", \
         data using 3:(strcol(1) eq corner && strcol(2) eq "zero" ? column(7) : NaN) with lines lw 1 lc rgb "#999999" title "STROBE", \
         data using 3:(strcol(1) eq corner && strcol(2) eq "one" ? column(4) : NaN) with lines lw 2 dt 2 lc rgb "#1f77b4" notitle, \
         data using 3:(strcol(1) eq corner && strcol(2) eq "one" ? column(5) : NaN) with lines lw 2 dt 2 lc rgb "#ff7f0e" notitle, \
         data using 3:(strcol(1) eq corner && strcol(2) eq "one" ? column(6) : NaN) with lines lw 2 dt 2 lc rgb "#2ca02c" notitle
}
unset multiplot
