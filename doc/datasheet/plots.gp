if (!exists("folder")) folder = "doc/datasheet"

set datafile separator comma
set terminal pngcairo size 700,400 font "DejaVu Sans,9" linewidth 1.2 noenhanced
set grid lc rgb "#d8d8d8"
set key box opaque samplen 3

corners = "tt_027C_1v80 ss_000C_1v71 ff_070C_1v89"
colours = "#1f5fa8 #2e8b3a #c0392b"
corner(i) = word(corners, i)
colour(i) = word(colours, i)
speeds = "fast slow"
dash(s) = s == 1 ? 1 : 2

# rows are picked by their first columns, and the header reads as undefined
pick1(a, value) = strcol(1) eq a ? value : NaN
pick2(a, b, value) = strcol(1) eq a && strcol(2) eq b ? value : NaN
pick3(a, b, c, value) = strcol(1) eq a && strcol(2) eq b && strcol(3) eq c ? value : NaN

# threshold against temperature
set output folder."/threshold_temperature.png"
set xlabel "temperature (C)"
set ylabel "threshold at the rail (V)"
set xrange [-5:75]
set yrange [1.58:1.70]
set key outside right top vertical
file = folder."/threshold_temperature.csv"
plot for [i=1:3] for [s=1:2] file using 3:(pick2(corner(i), word(speeds, s), $4)) \
        with linespoints lc rgb colour(i) dt dash(s) pt 7 ps 0.6 title corner(i)." ".word(speeds, s), \
     for [i=1:3] for [s=1:2] file using 3:(pick2(corner(i), word(speeds, s), $5)) \
        with linespoints lc rgb colour(i) dt dash(s) pt 5 ps 0.6 notitle, \
     NaN with points lc rgb "black" pt 7 ps 0.6 title "falling", \
     NaN with points lc rgb "black" pt 5 ps 0.6 title "rising", \
     1.59 with lines lc rgb "#808080" dt 3 title "falling limits", \
     1.65 with lines lc rgb "#808080" dt 3 notitle

# hysteresis against temperature
set output folder."/hysteresis_temperature.png"
set ylabel "hysteresis at the rail (mV)"
set yrange [15:55]
set key outside right top vertical
plot for [i=1:3] for [s=1:2] file using 3:(pick2(corner(i), word(speeds, s), $6)) \
        with linespoints lc rgb colour(i) dt dash(s) pt 7 ps 0.6 title corner(i)." ".word(speeds, s), \
     20 with lines lc rgb "#808080" dt 3 title "limits", \
     50 with lines lc rgb "#808080" dt 3 notitle

# trim transfer
set output folder."/trim_transfer.png"
set xlabel "trim code"
set ylabel "falling threshold at the rail (V)"
set xrange [-1:32]
set yrange [*:*]
set xtics 4
set key inside top left
plot folder."/trim_transfer.csv" using 1:2 with linespoints lc rgb colour(1) pt 7 ps 0.8 title "tt_027C_1v80, SPEED high", \
     1.62 with lines lc rgb "#808080" dt 3 title "1.62 V target"
set xtics autofreq

# supply current against supply, one panel a speed
set output folder."/supply_current.png"
set terminal pngcairo size 800,380 font "DejaVu Sans,9" linewidth 1.2 noenhanced
set multiplot layout 1,2
temperatures = "0 27 70"
file = folder."/supply_current.csv"
set xlabel "supply (V)"
set ylabel "supply current (uA)"
set xrange [1.48:2.0]
set key inside top left font ",8" maxrows 3 width -1
do for [s=1:2] {
    set title (s == 1 ? "SPEED high (fast mode)" : "SPEED low (sleep mode)")
    set yrange [0:(s == 1 ? 4.5 : 3.5)]
    plot for [i=1:3] for [t=1:3] file using 4:(pick3(corner(i), word(temperatures, t), word(speeds, s), $5)) \
        with linespoints lc rgb colour(i) dt t pt 7 ps 0.5 \
        title sprintf("%s %s C", word(corner(i), 1)[1:2], word(temperatures, t))
}
unset multiplot
unset title
set terminal pngcairo size 640,440 font "DejaVu Sans,9" linewidth 1.2 noenhanced

# delay against overdrive
set output folder."/delay_overdrive.png"
set logscale xy
set xlabel "overdrive below the falling threshold (mV)"
set ylabel "delay to RESET_N at half rail (us)"
set xrange [4:400]
set yrange [0.1:100]
set xtics ("5" 5, "10" 10, "20" 20, "50" 50, "100" 100, "200" 200, "300" 300)
set key inside top right
file = folder."/delay_overdrive.csv"
plot for [i=1:2] for [s=1:2] file using 3:(pick2(corner(i), word(speeds, s), $4)) \
    with linespoints lc rgb colour(i) dt dash(s) pt 7 ps 0.6 title corner(i)." ".word(speeds, s)

# lateness against droop rate, once the table holds rows
file = folder."/droop_rate.csv"
rows = int(system("grep -c '^[a-z][a-z]_[0-9]' ".file))
if (rows > 0) {
    set output folder."/droop_rate.png"
    set logscale x
    unset logscale y
    set xlabel "droop rate (mV/us)"
    set ylabel "falling threshold late by (mV)"
    set xrange [0.007:15]
    set yrange [*:*]
    set xtics ("0.01" 0.01, "0.1" 0.1, "1" 1, "5" 5, "10" 10)
    set key inside top left
    plot for [i=1:3] for [s=1:2] file using 3:(pick2(corner(i), word(speeds, s), $4)) \
        with linespoints lc rgb colour(i) dt dash(s) pt 7 ps 0.6 title corner(i)." ".word(speeds, s)
} else {
    print "droop_rate.csv has no rows, so droop_rate.png is not drawn"
}
unset logscale
set xtics autofreq

# power-up on three ramps, tt, SPEED high
set output folder."/powerup.png"
set terminal pngcairo size 960,340 font "DejaVu Sans,9" linewidth 1.2 noenhanced
set multiplot layout 1,3
file = folder."/powerup.csv"
ramps = "10us 1ms 100ms"
scales = "1 1000 1000"
units = "us ms ms"
spans = "40 1.2 110"
set ylabel "voltage (V)"
set yrange [-0.05:1.95]
do for [r=1:3] {
    set title (r == 1 ? "10 us" : r == 2 ? "1 ms" : "100 ms")." ramp"
    set xlabel "time (".word(units, r).")"
    set xrange [0:word(spans, r)+0]
    scale = word(scales, r) + 0
    if (r == 1) { set key inside right center } else { unset key }
    plot file using ($2/scale):(pick1(word(ramps, r), $3)) with lines lc rgb colour(1) lw 2.5 title "VDD", \
         file using ($2/scale):(pick1(word(ramps, r), $4)) with lines lc rgb colour(3) title "RESET_N", \
         file using ($2/scale):(pick1(word(ramps, r), $5)) with lines lc rgb colour(2) title "VREF"
}
unset multiplot
unset title

# dip to 0.5 V and recovery
set output folder."/dip.png"
set terminal pngcairo size 640,360 font "DejaVu Sans,9" linewidth 1.2 noenhanced
set xlabel "time from the start of the dip (us)"
set xrange [-10:50]
set key inside right center
file = folder."/dip.csv"
plot file using 1:2 every ::1 with lines lc rgb colour(1) lw 2.5 title "VDD", \
     file using 1:3 every ::1 with lines lc rgb colour(3) title "RESET_N", \
     file using 1:4 every ::1 with lines lc rgb colour(2) title "VREF"
