# Power against corner

# Take the prbs run folder and the picture's name
if (ARGC < 2) {
    print "usage: gnuplot -c doc/plots/power.gp PRBS_RUNS OUT.png"
    exit status 1
}
runs = ARG1
corners = "tt ss_cold ss_hot ff_cold ff_hot"

# Read power_mw of each corner at both common modes
power(corner, vcm) = system(sprintf("sed -n 's/^power_mw = //p' %s/%s_vcm_%s/run.log | head -1", runs, corner, vcm))
$power << EOD
EOD
set print $power
do for [index = 1:words(corners)] {
    corner = word(corners, index)
    low = power(corner, "1.0")
    high = power(corner, "1.4")
    if (low eq "" || high eq "") {
        print sprintf("power: no power_mw for %s in %s", corner, runs)
        exit status 1
    }
    print sprintf("%d %s %s %s", index, corner, low, high)
}
unset print
print sprintf("power: %s", runs)

set terminal pngcairo size 480,320 font ",9" noenhanced
set output ARG2
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set yrange [0:125]
set ylabel "power from every supply (mW)"
set grid ytics
set key top left Left reverse
plot $power using 3:xtic(2) lc rgb "#1f5fbf" title "vcm 1.0 V", \
     "" using 4 lc rgb "#7fa7df" title "vcm 1.4 V", \
     90 with lines dt 2 lc rgb "#c03030" title "limit at typical, 90 mW"
print sprintf("power: wrote %s", ARG2)
