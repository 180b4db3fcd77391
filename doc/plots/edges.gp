# Optical edges before and after

# Take the two prbs run folders and the picture's name
if (ARGC < 2) {
    print "usage: gnuplot -c doc/plots/edges.gp BEFORE_RUN AFTER_RUN [OUT.png]"
    exit status 1
}
before = ARG1
after = ARG2
picture = (ARGC >= 3) ? ARG3 : "edges.png"

# Show the first 12 ns of the second pattern period (20 ns idle, then 127 bits of 0.8 ns)
start = 20e-9 + 127 * 0.8e-9
stop = start + 12e-9

set terminal pngcairo size 800,560 font ",10"
set output picture
set multiplot layout 2,1
set xrange [start * 1e9 : stop * 1e9]
set grid
set key top right

# Plot the light
print sprintf("edges: light from %s and %s", before, after)
set ylabel "light (mW)"
set format x ""
plot before."/light.txt" using ($1 * 1e9):2 with lines lw 1.5 lc rgb "#b0b0b0" title "before", \
     after."/light.txt" using ($1 * 1e9):2 with lines lw 1.5 lc rgb "#1f5fbf" title "after"

# Plot the junction current against the threshold
print sprintf("edges: junction current, writing %s", picture)
set ylabel "junction current (mA)"
set xlabel "time (ns)"
set format x "%g"
plot before."/junction.txt" using ($1 * 1e9):($2 * 1e3) with lines lw 1.5 lc rgb "#b0b0b0" title "before", \
     after."/junction.txt" using ($1 * 1e9):($2 * 1e3) with lines lw 1.5 lc rgb "#1f5fbf" title "after", \
     1.5 with lines dt 2 lc rgb "#c03030" title "threshold"

unset multiplot
