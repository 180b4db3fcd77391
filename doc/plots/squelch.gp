# Junction current through idle and through the DC test changes

# Take the idle and transitions run folders and the picture's name
if (ARGC < 2) {
    print "usage: gnuplot -c doc/plots/squelch.gp IDLE_RUN TRANSITIONS_RUN [OUT.png]"
    exit status 1
}
idle = ARG1
transitions = ARG2
picture = (ARGC >= 3) ? ARG3 : "squelch.png"

set terminal pngcairo size 800,620 font ",10" noenhanced
set output picture
set multiplot layout 2,1
set grid
set key top right
set ylabel "junction current (mA)"
set yrange [0:8]

# Plot the junction current through data, 1 us of idle input and data again
print sprintf("squelch: junction current from %s", idle)
set xlabel "time (ns)"
plot idle."/junction.txt" using ($1 * 1e9):($2 * 1e3) with lines lw 1 lc rgb "#1f5fbf" title "idle input from 122 to 1122 ns", \
     1.5 with lines dt 2 lc rgb "#808080" title "1.5 mA threshold"

# Plot the junction current through the sequencer's DC test changes with idle inputs
print sprintf("squelch: junction current and controls from %s", transitions)
plot transitions."/junction.txt" using ($1 * 1e9):($2 * 1e3) with lines lw 1 lc rgb "#1f5fbf" title "DC test changes, idle inputs", \
     transitions."/controls.txt" using ($1 * 1e9):($2 * 0.5 + 0.1) with lines lc rgb "#c04040" title "FORCE", \
     transitions."/controls.txt" using ($1 * 1e9):($4 * 0.5 + 0.1) with lines lc rgb "#40a040" title "FORCE_DATA", \
     transitions."/controls.txt" using ($1 * 1e9):($6 * 0.5 + 0.1) with lines lc rgb "#a0a040" title "BIAS_ONLY", \
     1.5 with lines dt 2 lc rgb "#808080" notitle
unset multiplot
