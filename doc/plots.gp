# Called by make datasheet with curves (the curves run folder), values (a sign-off run's
# values.csv) and output (the folder for the PNG files).

corners = "tt_027C_1v80 ss_m20C_1v62 ss_085C_1v62 ff_m20C_1v98 ff_085C_1v98"
labels = "'tt 27 C 1.80 V' 'ss -20 C 1.62 V' 'ss 85 C 1.62 V' 'ff -20 C 1.98 V' 'ff 85 C 1.98 V'"
file(corner, name) = sprintf("%s/spec/curves/%s/%s", curves, corner, name)

set terminal pngcairo size 640,400 font "sans,10"
set grid
set key bottom right opaque
set xlabel "Frequency (GHz)"
set xrange [2.0:2.9]
set object 1 rectangle from 2.40, graph 0 to 2.48, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder

# GAIN
set output output."/gain.png"
set ylabel "Gain from the source EMF (dB)"
set yrange [0:20]
plot for [i=1:5] file(word(corners, i), "gain.txt") skip 1 using ($1/1e9):2 \
    with lines linewidth 2 title word(labels, i), 10 with lines dashtype 2 linecolor "black" title "limit"

# INPUT MATCH
set output output."/s11.png"
set ylabel "S11 (dB)"
set yrange [-40:0]
set key bottom right opaque
plot for [i=1:5] file(word(corners, i), "gain.txt") skip 1 using ($1/1e9):3 \
    with lines linewidth 2 title word(labels, i), -7 with lines dashtype 2 linecolor "black" title "limit"

# NOISE FIGURE
set output output."/nf.png"
set ylabel "Noise figure (dB)"
set yrange [0:6]
plot for [i=1:5] file(word(corners, i), "noise.txt") skip 1 using ($1/1e9):2 \
    with lines linewidth 2 title word(labels, i), 4.5 with lines dashtype 2 linecolor "black" title "limit"

# TRIM SPREAD
unset object 1
set output output."/trim.png"
set datafile separator ","
set xlabel "Core current against 8 Vref/Rrep (%)"
set ylabel "Samples"
set xrange [-20:20]
set yrange [0:*]
set key top right
set style fill transparent solid 0.5 noborder
set arrow 1 from -8, graph 0 to -8, graph 1 nohead dashtype 2
set arrow 2 from 8, graph 0 to 8, graph 1 nohead dashtype 2
set arrow 3 from -5, graph 0 to -5, graph 1 nohead dashtype 3
set arrow 4 from 5, graph 0 to 5, graph 1 nohead dashtype 3
width = 1.0
bin(x) = width*floor(x/width) + width/2
pick(name) = strcol(1) eq name ? 1 : NaN
plot values using (bin($3)):(pick("trim_error")) smooth frequency with boxes linecolor "blue" title "trimmed", \
     values using (bin($3)):(pick("untrimmed_error")) smooth frequency with boxes linecolor "red" title "untrimmed, code held", \
     NaN with lines dashtype 2 linecolor "black" title "±8%, trim error and untrimmed rows", \
     NaN with lines dashtype 3 linecolor "black" title "±5%, mean ± 3 sigma row"
