# make plots: gnuplot -e "power='...'; start='...'; load='...'; pgood='...'; pstatic='...'; folder='doc'" tools/plots.gp
# pgood may be empty, and then pgood_hyst.png is not drawn; pstatic may be empty, and then it has no static points.
set terminal pngcairo size 640,420 font "Sans,9" noenhanced
set datafile separator comma
set datafile columnheaders
set grid
set key bottom right box opaque
set bars small

corners = "tt slow_cold fast_hot"
colour(i) = word("#000000 #1f4e9c #c0392b", i)
mhz(b) = b ? 434 : 402
marker(b) = b ? 9 : 7
dash(b) = b + 1

# the run a CSV came from, from its header lines
header(file, key) = system(sprintf("sed -n 's/^# %s: //p' '%s' | paste -sd '+' -", key, file))
origin(file) = sprintf("tools/plots.gp from %s: %s, commit %s, %s", file, header(file, "run"), header(file, "commit"), header(file, "date"))
footnote(file) = sprintf("set label 1 '%s' at screen 0.01, 0.02 font ',7' textcolor '#606060'", origin(file))

# one corner and band of a sweep, NaN elsewhere and where the field is empty
pick(c, b, y) = (strcol("corner") eq c && column("band") == b && strcol(y) ne "") ? column(y) : NaN
# t90 means nothing where the warm run's VDC is outside the operating range
started(c, b) = (strlen(strcol("vdc_v")) && column("vdc_v") >= 0.5) ? pick(c, b, "t90_ns") : NaN

set bmargin 5
set xlabel "available power P_av (dBm)"
set xrange [-21:1]
set xtics 2

# generated: doc/pce_vs_pav.png from the power sweep
set output folder."/pce_vs_pav.png"
eval footnote(power)
set title "PCE against available power (warm run, 3 us, last 40 cycles)"
set ylabel "PCE (%)"
set yrange [0:*]
plot for [i=1:3] for [b=0:1] power using "pav_dbm":(pick(word(corners, i), b, "pce_pct")) \
    with linespoints lc rgb colour(i) dt dash(b) pt marker(b) ps 0.7 title sprintf("%s, %d MHz", word(corners, i), mhz(b))
print "plots.gp: generated ".folder."/pce_vs_pav.png from ".power

# generated: doc/vdc_vs_pav.png from the power sweep
set output folder."/vdc_vs_pav.png"
set title "VDC against available power (warm run, 20 kohm || 1 pF)"
set ylabel "VDC (V)"
set key top left
plot for [i=1:3] for [b=0:1] power using "pav_dbm":(pick(word(corners, i), b, "vdc_v")) \
    with linespoints lc rgb colour(i) dt dash(b) pt marker(b) ps 0.7 title sprintf("%s, %d MHz", word(corners, i), mhz(b))
print "plots.gp: generated ".folder."/vdc_vs_pav.png from ".power

# generated: doc/t90_vs_pav.png from the power sweep
set output folder."/t90_vs_pav.png"
set title "cold start: t90 against available power (points with the warm VDC below 0.5 V left out)"
set ylabel "t90 (ns)"
set logscale y
set yrange [*:*]
set key top right
plot for [i=1:3] for [b=0:1] power using "pav_dbm":(started(word(corners, i), b)) \
    with linespoints lc rgb colour(i) dt dash(b) pt marker(b) ps 0.7 title sprintf("%s, %d MHz", word(corners, i), mhz(b))
print "plots.gp: generated ".folder."/t90_vs_pav.png from ".power
unset logscale y

# generated: doc/cold_start.png from the cold runs of the power sweep
set output folder."/cold_start.png"
eval footnote(start)
set title "cold start from 0 V at tt: VDC, mean over each RF cycle"
set xlabel "time (ns)"
set xrange [0:*]
set xtics autofreq
set ylabel "VDC (V)"
set yrange [0:*]
set key bottom right
trace(b, p) = (column("band") == b && column("pav_dbm") == p) ? column("vdc_v") : NaN
levels = "-12 -6"
plot for [i=1:2] for [b=0:1] start using "t_ns":(trace(b, real(word(levels, i)))) \
    with lines lc rgb colour(b + 2) dt dash(i - 1) lw 1.5 title sprintf("%d MHz, %s dBm available", mhz(b), word(levels, i))
print "plots.gp: generated ".folder."/cold_start.png from ".start

# generated: doc/vdc_vs_load.png from the load sweep
set output folder."/vdc_vs_load.png"
eval footnote(load)
set title "tt, -12.00 dBm into the pins: VDC (solid) and PCE (dashed) against the load"
set xlabel "load R_L (kohm)"
set logscale x
set xrange [3.5:45]
set xtics (4, 6, 8, 10, 14, 20, 28, 40)
set ylabel "VDC (V)"
set yrange [0:*]
set y2label "PCE (%)"
set y2range [0:100]
set y2tics 10
set ytics nomirror
set key bottom right
plot for [b=0:1] load using (column("rl") / 1000):(pick("tt", b, "vdc_v")) \
        with linespoints lc rgb colour(b + 2) dt 1 pt 7 ps 0.7 title sprintf("VDC, %d MHz", mhz(b)), \
     for [b=0:1] load using (column("rl") / 1000):(pick("tt", b, "pce_pct")) axes x1y2 \
        with linespoints lc rgb colour(b + 2) dt 2 pt 9 ps 0.7 title sprintf("PCE, %d MHz", mhz(b))
print "plots.gp: generated ".folder."/vdc_vs_load.png from ".load
unset logscale x
unset y2label
unset y2tics
set ytics mirror

if (strlen(pgood) == 0) { exit }

# generated: doc/pgood_hyst.png from the PGOOD mismatch runs: the pgood bench's 12 mV/us ramp (filled)
# and, where pstatic names its CSV, the detector's static thresholds (open)
set output folder."/pgood_hyst.png"
eval footnote(pgood)
if (strlen(pstatic) > 0) {
    set label 2 origin(pstatic) at screen 0.01, 0.05 font ',7' textcolor '#606060'
}
set title "PGOOD thresholds over the mismatch samples (VDC forced)"
set xlabel "rise threshold (V)"
set ylabel "fall threshold (V)"
set autoscale xy
set xtics autofreq
set xrange [*:*]
set yrange [*:*]
set key top left
member(c, y) = (strcol("corner") eq c) ? column(y) : NaN
if (strlen(pstatic) > 0) {
    plot for [i=1:3] pgood using (member(word(corners, i), "rise_v")):(member(word(corners, i), "fall_v")) \
        with points lc rgb colour(i) pt 7 ps 0.5 title word(corners, i)." 12 mV/us", \
        for [i=1:3] pstatic using (member(word(corners, i), "rise_v")):(member(word(corners, i), "fall_v")) \
        with points lc rgb colour(i) pt 6 ps 0.5 title word(corners, i)." static", \
        x - 0.05 with lines lc rgb "#808080" dt 2 title "50 mV hysteresis"
} else {
    plot for [i=1:3] pgood using (member(word(corners, i), "rise_v")):(member(word(corners, i), "fall_v")) \
        with points lc rgb colour(i) pt 7 ps 0.5 title word(corners, i)." 12 mV/us", \
        x - 0.05 with lines lc rgb "#808080" dt 2 title "50 mV hysteresis"
}
print "plots.gp: generated ".folder."/pgood_hyst.png from ".pgood.(strlen(pstatic) > 0 ? " and ".pstatic : "")
