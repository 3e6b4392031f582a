# Energy per data cycle of zi_mq_inv_1 and sky130_fd_sc_hd__inv_1, from the energy bench table

if (!exists("table") || !exists("output")) {
    exit error "set table and output, e.g. gnuplot -e \"table='energy.txt'; output='energy.png'\" energy_plot.gp"
}
if (!exists("corner")) { corner = "" }

# table checks
# Gnuplot 6 stats only notes a missing file in GPVAL_ERRNO and carries on,
# so we check it here to stop on a missing table.
reset errors
stats table using 2 nooutput
if (GPVAL_ERRNO != 0) { exit error GPVAL_ERRMSG }

is_rate(dummy) = strcol(1) eq "rate"
is_load(dummy) = strcol(1) eq "load"

undefine STATS_*
stats table using (is_rate(0) ? $4 : NaN) nooutput
if (!exists("STATS_records")) { exit error sprintf("%s has no rate sweep rows", table) }
rate_load_ff = STATS_min

undefine STATS_*
stats table using (is_load(0) ? $2 : NaN) nooutput
if (!exists("STATS_records")) { exit error sprintf("%s has no load sweep rows", table) }
load_data_mhz = STATS_min

stats table using (is_load(0) ? $3 : NaN) nooutput
load_clock_mhz = STATS_min

# swing misses per sweep
stats table using (is_rate(0) && $10 < 0 ? 1 : 0) nooutput
rate_misses = STATS_sum

stats table using (is_load(0) && $10 < 0 ? 1 : 0) nooutput
load_misses = STATS_sum

# terminal
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 1000,420 font "sans,11" noenhanced
} else {
    set terminal png size 1000,420 font "sans,10" noenhanced
}
set output output

# styles
set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 1.2
set style line 2 lc rgb "#606060" lw 2 pt 5 ps 1.1
set style line 3 lc rgb "#d02020" lw 2 pt 6 ps 2.2
set grid lc rgb "#d8d8d8"
set key Left reverse box opaque samplen 2 spacing 1.1
set yrange [0:*]
set ylabel "Energy per data cycle (fJ)"

heading = "zi_mq_inv_1 against sky130_fd_sc_hd__inv_1"
if (corner ne "") { heading = heading . " (" . corner . ")" }
set multiplot layout 1,2 title heading

# energy against data rate
set title sprintf("Energy against data rate, %g fF load", rate_load_ff)
set xlabel "Data rate (MHz), power clock four times the data rate"
set logscale x
set xrange [1:100]
set xtics ("1" 1, "2" 2, "5" 5, "10" 10, "20" 20, "50" 50, "100" 100)
set mxtics default
set key bottom right

# The MQSERL curve is drawn twice: the line through every point, then filled
# points only where the swing is met, so a missed point carries only the open marker.
plot table using 2:(is_rate(0) ? $5 : NaN) with lines ls 1 notitle, \
     ''    using 2:(is_rate(0) && $10 >= 0 ? $5 : NaN) with linespoints ls 1 title "zi_mq_inv_1", \
     ''    using 2:(is_rate(0) ? $6 : NaN) with linespoints ls 2 title "sky130_fd_sc_hd__inv_1", \
     ''    using 2:(is_rate(0) && $10 < 0 ? $5 : NaN) with points ls 3 \
           title (rate_misses > 0 ? "misses its swing" : "")

# energy against load
set title sprintf("Energy against load, %g MHz data, %g MHz power clock", load_data_mhz, load_clock_mhz)
set xlabel "Load (fF)"
unset logscale x
set xrange [0:110]
set xtics 10
unset mxtics
set key top left

plot table using 4:(is_load(0) ? $5 : NaN) with lines ls 1 notitle, \
     ''    using 4:(is_load(0) && $10 >= 0 ? $5 : NaN) with linespoints ls 1 title "zi_mq_inv_1", \
     ''    using 4:(is_load(0) ? $6 : NaN) with linespoints ls 2 title "sky130_fd_sc_hd__inv_1", \
     ''    using 4:(is_load(0) && $10 < 0 ? $5 : NaN) with points ls 3 \
           title (load_misses > 0 ? "misses its swing" : "")

unset multiplot
set output
