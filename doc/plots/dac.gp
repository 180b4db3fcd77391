# DAC transfer and linearity

# Take the records folder and the two pictures' names
if (ARGC < 3) {
    print "usage: gnuplot -c doc/plots/dac.gp RECORDS TRANSFER.png LINEARITY.png"
    exit status 1
}
records = ARG1
corners = "tt ss_cold ff_hot"
colours = "#1f5fbf #c03030 #2a9a3a"

# Check that every corner's record is there
do for [corner in corners] {
    table = records."/dac_".corner.".dat"
    if (system("test -r ".table." && echo yes") ne "yes") {
        print "dac: cannot read ".table
        exit status 1
    }
    print "dac: ".table
}

set terminal pngcairo size 760,340 font ",9" noenhanced
set grid
set xrange [-0.5:15.5]
set xtics 0,3,15
set xlabel "BIAS_CODE and MOD_CODE"
set key top left

# Plot the laser current and 20 x SENSE against the code
set output ARG2
set multiplot layout 1,2
set ylabel "laser current (mA)"
set title "bias only (IBIAS)"
plot for [i = 1:3] records."/dac_".word(corners, i).".dat" using 1:2 with lines lw 1.5 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:3] records."/dac_".word(corners, i).".dat" using 1:($5 * 0.02) with points pt 6 ps 0.7 lc rgb word(colours, i) notitle
set title "forced one (IBIAS + IMOD)"
plot for [i = 1:3] records."/dac_".word(corners, i).".dat" using 1:3 with lines lw 1.5 lc rgb word(colours, i) title word(corners, i), \
     for [i = 1:3] records."/dac_".word(corners, i).".dat" using 1:($6 * 0.02) with points pt 6 ps 0.7 lc rgb word(colours, i) title (i == 1 ? "20 x SENSE" : "")
unset multiplot

# Plot DNL and INL of both DACs
set terminal pngcairo size 760,400 font ",9" noenhanced
set output ARG3
set multiplot layout 1,2
set ylabel "LSB"
set key below maxrows 2 height 1.5
set title "bias DAC (IBIAS)"
plot for [i = 1:3] records."/dac_".word(corners, i).".dat" using 1:8 with linespoints pt 7 ps 0.5 lc rgb word(colours, i) title word(corners, i)." INL", \
     for [i = 1:3] records."/dac_".word(corners, i).".dat" using ($1 > 0 ? $1 : NaN):7 with linespoints dt 2 pt 6 ps 0.5 lc rgb word(colours, i) title word(corners, i)." DNL"
set title "modulation DAC (IMOD)"
plot for [i = 1:3] records."/dac_".word(corners, i).".dat" using 1:10 with linespoints pt 7 ps 0.5 lc rgb word(colours, i) title word(corners, i)." INL", \
     for [i = 1:3] records."/dac_".word(corners, i).".dat" using ($1 > 0 ? $1 : NaN):9 with linespoints dt 2 pt 6 ps 0.5 lc rgb word(colours, i) title word(corners, i)." DNL"
unset multiplot
print "dac: wrote ".ARG2." and ".ARG3
