# =============================================================================
# plots.gp  --  typical curves of the datasheet
# =============================================================================
# gnuplot -e "codes='...'; startup='...'; compliance='...'; drift='...'; wake='...'" doc/plots.gp
# The compliance and drift files are those of the tt corner; the slow and
# fast files sit beside them in folders of the same depth.

set terminal pngcairo size 640,420 font "DejaVu Sans,9" linewidth 1.2
set grid lc rgb "#d0d0d0"
set key top left box opaque
set datafile commentschars "#"

corner(path, name) = (position = strstrt(path, "/tt/"), \
    position > 0 ? path[1:position] . name . path[position + 3:] : path)

# -----------------------------------------------------------------------------
# Transfer curve, DNL and INL of branches A, B and C
# -----------------------------------------------------------------------------
# Rows run from code 127 down to code 0, so a step is the previous row's
# current less this row's, and belongs to the code above this row's. The
# three branches' bars are set a quarter code apart around that code.

stats codes using ($1 == 0 ? $2 : NaN) name "zero_a" nooutput
stats codes using ($1 == 127 ? $2 : NaN) name "full_a" nooutput
stats codes using ($1 == 0 ? $3 : NaN) name "zero_b" nooutput
stats codes using ($1 == 127 ? $3 : NaN) name "full_b" nooutput
stats codes using ($1 == 0 ? $4 : NaN) name "zero_c" nooutput
stats codes using ($1 == 127 ? $4 : NaN) name "full_c" nooutput
lsb_a = (full_a_max - zero_a_max) / 127
lsb_b = (full_b_max - zero_b_max) / 127
lsb_c = (full_c_max - zero_c_max) / 127

set output "doc/transfer.png"
set terminal pngcairo size 640,640
set multiplot layout 3,1
set lmargin 10
set xrange [0:127]
set xtics 16
set format x ""
set ylabel "current (uA)"
set key top left
plot codes using 1:($2 * 1e6) with lines lw 1.5 title "IOUTA", \
     codes using 1:($3 * 1e6) with lines dt 2 title "IOUTB", \
     codes using 1:($4 * 1e6) with lines dt 3 lc rgb "#e69f00" title "IOUTC"

set ylabel "DNL (LSB)"
set yrange [-0.5:0.5]
set key top right
last = NaN
plot codes using ($1 + 0.75):(step = (last - $2) / lsb_a - 1, last = $2, step) with impulses title "IOUTA", \
     last = NaN, \
     codes using ($1 + 1):(step = (last - $3) / lsb_b - 1, last = $3, step) with impulses title "IOUTB", \
     last = NaN, \
     codes using ($1 + 1.25):(step = (last - $4) / lsb_c - 1, last = $4, step) with impulses lc rgb "#e69f00" title "IOUTC"

set ylabel "INL (LSB)"
set yrange [-1:1]
set format x "%g"
set xlabel "code"
plot codes using 1:(($2 - zero_a_max) / lsb_a - $1) with lines lw 1.5 title "IOUTA", \
     codes using 1:(($3 - zero_b_max) / lsb_b - $1) with lines dt 2 title "IOUTB", \
     codes using 1:(($4 - zero_c_max) / lsb_c - $1) with lines dt 3 lc rgb "#e69f00" title "IOUTC"
unset multiplot
set autoscale y
unset xlabel
set format x "%g"
set xtics autofreq
set terminal pngcairo size 640,420

# -----------------------------------------------------------------------------
# Output compliance
# -----------------------------------------------------------------------------

set output "doc/compliance.png"
set xrange [0:1.2]
set yrange [0:*]
set xtics 0.1
set xlabel "IOUTA (V)"
set ylabel "full-scale current (uA)"
set key bottom right
set object 1 rect from 0.3, graph 0 to 0.9, graph 1 fc rgb "#eef4ff" fs solid noborder behind
plot corner(compliance, "fast") using 1:($2 * 1e6) with linespoints pt 7 ps 0.5 title "fast", \
     compliance using 1:($2 * 1e6) with linespoints pt 7 ps 0.5 title "tt", \
     corner(compliance, "slow") using 1:($2 * 1e6) with linespoints pt 7 ps 0.5 title "slow"
unset object 1
set xtics autofreq

# -----------------------------------------------------------------------------
# Power-up, codes 1 and 127
# -----------------------------------------------------------------------------
# Each code is scaled to its mean over the last 5 us, as the startup
# testbench takes it.

startup_127 = startup[1:strstrt(startup, "startup_1.txt") - 1] . "startup_127.txt"
stats startup using ($1 >= 55e-6 ? $2 : NaN) name "final_1" nooutput
stats startup_127 using ($1 >= 55e-6 ? $2 : NaN) name "final_127" nooutput

set output "doc/powerup.png"
set xrange [0:30]
set yrange [0:3]
set xlabel "time (us)"
set ylabel "IOUTA / final value"
set key top right
set arrow 1 from 10, graph 0 to 10, graph 1 nohead dt 3
set label 1 "end of supply ramp" at 10.3, 2.85
set arrow 2 from 0, 0.9 to 30, 0.9 nohead dt 2 lc rgb "#808080"
set arrow 3 from 0, 1.1 to 30, 1.1 nohead dt 2 lc rgb "#808080"
plot startup using ($1 * 1e6):($2 / final_1_mean) with lines lw 1.5 title sprintf("code 1 (%.1f nA)", final_1_mean * 1e9), \
     startup_127 using ($1 * 1e6):($2 / final_127_mean) with lines lw 1.5 title sprintf("code 127 (%.2f uA)", final_127_mean * 1e6)
unset arrow 1
unset arrow 2
unset arrow 3
unset label 1

# -----------------------------------------------------------------------------
# Wake-up on EN, codes 1 and 127
# -----------------------------------------------------------------------------
# Time runs from EN rising at half the supply in the first wake-up after the
# ramp, whose rise and fall the testbench writes beside each curve. Each code
# is scaled to its mean over the last 5 us before EN falls, as the wake
# testbench takes it.

wake_folder = wake[1:strstrt(wake, "wake_1.txt") - 1]
wake_127 = wake_folder . "wake_127.txt"
stats wake_folder . "wake_1_window.txt" using 1 name "rise_1" nooutput
stats wake_folder . "wake_1_window.txt" using 2 name "fall_1" nooutput
stats wake_folder . "wake_127_window.txt" using 1 name "rise_127" nooutput
stats wake_folder . "wake_127_window.txt" using 2 name "fall_127" nooutput
stats wake using (($1 > fall_1_max - 5.1e-6 && $1 < fall_1_max - 0.1e-6) ? $2 : NaN) name "wake_final_1" nooutput
stats wake_127 using (($1 > fall_127_max - 5.1e-6 && $1 < fall_127_max - 0.1e-6) ? $2 : NaN) name "wake_final_127" nooutput

set output "doc/wakeup.png"
set xrange [-1:12]
set yrange [*:*]
set xtics 1
set xlabel "time after EN rises (us)"
set ylabel "IOUTA / final value"
set key top right
set arrow 1 from 5, graph 0 to 5, graph 1 nohead dt 3
set label 1 "5 us" at 5.2, graph 0.95
set arrow 2 from -1, 0.9 to 12, 0.9 nohead dt 2 lc rgb "#808080"
set arrow 3 from -1, 1.1 to 12, 1.1 nohead dt 2 lc rgb "#808080"
set arrow 4 from -1, 1.5 to 12, 1.5 nohead dt 4 lc rgb "#c00000"
set label 2 "peak limit" at 10, 1.65
plot wake using (($1 - rise_1_max) * 1e6):($2 / wake_final_1_mean) with lines lw 1.5 title sprintf("code 1 (%.1f nA)", wake_final_1_mean * 1e9), \
     wake_127 using (($1 - rise_127_max) * 1e6):($2 / wake_final_127_mean) with lines lw 1.5 title sprintf("code 127 (%.2f uA)", wake_final_127_mean * 1e6)
unset arrow 1
unset arrow 2
unset arrow 3
unset arrow 4
unset label 1
unset label 2
set xtics autofreq

# -----------------------------------------------------------------------------
# Reference current over temperature
# -----------------------------------------------------------------------------

set output "doc/drift.png"
set xrange [-25:90]
set yrange [*:*]
set xtics 10
set xlabel "temperature (C)"
set ylabel "reference current (uA)"
set key top left
plot corner(drift, "fast") using 1:($2 * 1e6) with linespoints pt 7 title "fast", \
     drift using 1:($2 * 1e6) with linespoints pt 7 title "tt", \
     corner(drift, "slow") using 1:($2 * 1e6) with linespoints pt 7 title "slow"
