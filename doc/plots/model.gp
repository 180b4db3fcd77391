# Model against the transistors

# Take the prbs and model run folders and the picture's name
if (ARGC < 2) {
    print "usage: gnuplot -c doc/plots/model.gp PRBS_RUN MODEL_RUN [OUT.png]"
    exit status 1
}
transistors = ARG1
model = ARG2
picture = (ARGC >= 3) ? ARG3 : "model.png"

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
print sprintf("model: light from %s and %s", transistors, model)
set ylabel "light (mW)"
set format x ""
plot transistors."/light.txt" using ($1 * 1e9):2 with lines lw 1.5 lc rgb "#b0b0b0" title "transistors", \
     model."/light.txt" using ($1 * 1e9):2 with lines lw 1.5 lc rgb "#1f5fbf" title "model"

# Plot the junction current against the threshold
print sprintf("model: junction current, writing %s", picture)
set ylabel "junction current (mA)"
set xlabel "time (ns)"
set format x "%g"
plot transistors."/junction.txt" using ($1 * 1e9):($2 * 1e3) with lines lw 1.5 lc rgb "#b0b0b0" title "transistors", \
     model."/junction.txt" using ($1 * 1e9):($2 * 1e3) with lines lw 1.5 lc rgb "#1f5fbf" title "model", \
     1.5 with lines dt 2 lc rgb "#c03030" title "threshold"

unset multiplot
