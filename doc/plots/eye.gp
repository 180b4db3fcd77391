# Optical eye of prbs runs

# Take the picture's name and up to three prbs run folders
if (ARGC < 2) {
    print "usage: gnuplot -c doc/plots/eye.gp OUT.png RUN [RUN [RUN]]"
    exit status 1
}
picture = ARG1
runs = ARG2.(ARGC >= 3 ? " ".ARG3 : "").(ARGC >= 4 ? " ".ARG4 : "")
count = words(runs)

# The second pattern period: 20 ns idle, then 127 bits of 0.8 ns
ui = 0.8e-9
start = 20e-9 + 127 * ui
stop = start + 127 * ui

# Read a figure that the post script printed for a run
figure(run, name) = system(sprintf("sed -n 's/^%s = //p' %s/post.log | head -1", name, run))
delay(run) = system(sprintf("sed -n 's/.*latency \\([-0-9.]*\\) UI.*/\\1/p' %s/post.log | head -1", run))

# Check every run before the picture is opened
do for [index = 1:count] {
    run = word(runs, index)
    if (delay(run) eq "" || figure(run, "eye_ui") eq "") {
        print sprintf("eye: %s/post.log has no latency or eye_ui", run)
        exit status 1
    }
}

set terminal pngcairo size 360 * count,320 font ",9" noenhanced
set output picture
set multiplot layout 1,count
set xrange [0:2]
set yrange [-0.2:2.8]
set xtics 0.5
set grid
set xlabel "time (UI)"
set ylabel "light (mW)"
unset key

do for [index = 1:count] {
    run = word(runs, index)
    latency = delay(run)
    eye = figure(run, "eye_ui")
    name = system(sprintf("basename %s | sed -e 's/_vcm_/, vcm /' -e 's/$/ V/'", run))
    print sprintf("eye: %s, eye %s UI", run, eye)

    # Fold the light on two UI with the mean-level crossings at 0.5 and 1.5 UI
    mean = (real(figure(run, "one_mw")) + real(figure(run, "zero_mw"))) / 2
    set title sprintf("%s, eye %.3f UI", name, real(eye))
    plot run."/light.txt" using ((($1 > start && $1 < stop) ? \
             (($1 - start) / ui - real(latency) + 0.5 + 254) - 2 * floor((($1 - start) / ui - real(latency) + 0.5 + 254) / 2) \
             : NaN)):2 with points pt 7 ps 0.15 lc rgb "#1f5fbf", \
         mean with lines dt 2 lc rgb "#c03030"
}

unset multiplot
