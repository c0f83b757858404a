# Datasheet plots of the pixel model at tt (make model-plots, from model/plots.tcl)
# Called with: gnuplot -e "data='...'; out='doc/plots'; periods=N; on_threshold=...; off_threshold=...;
#   on_sigma=...; off_sigma=...; sigma_run='...'" doc/plots/model.gp

set terminal pngcairo size 800,500 font "sans,10"
set datafile columnheaders
set termoption noenhanced

# flicker, one bar a light level and polarity
set output out."/flicker.png"
set title sprintf("100 Hz flicker, pixel model at tt with the parameters of the extracted blocks\nmake model-plots, %d periods counted a case", periods)
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.9 border rgb "#333333"
set xlabel "flicker depth around the mean light"
set ylabel "events per half period (ON rising, OFF falling)"
set yrange [0:*]
set ytics 1
set grid ytics
set key top left
plot data."/flicker.txt" u 2:xtic(sprintf("±%g%%", column(1))) lc rgb "#98df8a" t "ON, 100 pA", \
     "" u 3 lc rgb "#2ca02c" t "ON, 1 nA", \
     "" u 4 lc rgb "#145a14" t "ON, 10 nA", \
     "" u 5 lc rgb "#ff9896" t "OFF, 100 pA", \
     "" u 6 lc rgb "#d62728" t "OFF, 1 nA", \
     "" u 7 lc rgb "#7f1414" t "OFF, 10 nA", \
     for [column=2:7] "" u ($0 + (column - 4.5) / 7.0):column:(sprintf("%g", column(column))) \
       w labels offset 0,0.6 notitle

# contrast response, threshold of the model and sigma of the mismatch run
set output out."/contrast_response.png"
set title sprintf("Step contrast response from 1 nA, make model-plots\nthreshold from the pixel model at tt with the parameters of the extracted blocks\nsigma from %s", sigma_run)
set style data lines
unset grid
set grid
set xrange [0:60]
set yrange [0:1]
set xtics 10
set ytics 0.2
set xlabel "step contrast (%)"
set ylabel "probability of an event, Phi((c - threshold) / sigma)"
set key bottom right
set arrow from on_threshold, graph 0 to on_threshold, graph 1 nohead dt 2 lc rgb "#2ca02c"
set arrow from off_threshold, graph 0 to off_threshold, graph 1 nohead dt 2 lc rgb "#d62728"
plot data."/contrast.txt" u 1:2 lw 2 lc rgb "#2ca02c" \
       t sprintf("ON, step up: threshold %.1f%%, sigma %.2f%%", on_threshold, on_sigma), \
     "" u 1:3 lw 2 lc rgb "#d62728" \
       t sprintf("OFF, step down: threshold %.1f%%, sigma %.2f%%", off_threshold, off_sigma)
