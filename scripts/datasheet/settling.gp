# Settling of the output step

load "scripts/datasheet/style.gp"
set terminal pngcairo size 720,560 font "DejaVu Sans,10" noenhanced
set output output
set multiplot layout 2,1 title title
set xrange [first:last]
set lmargin 11
set rmargin 9

# Output and early phase
set ylabel "differential output (V)"
set y2label "p1e (V)"
set y2range [-0.2:4]
set y2tics 0,1,2
set ytics nomirror
set format x ""
set key top left
plot $wave using 1:2 with lines lw 1.5 lc rgb "#1f4e8c" title "outp - outn", \
     $wave using 1:3 axes x1y2 with lines lc rgb "#909090" title "p1e"

# Error against the slow-clock reference
unset y2label
unset y2tics
set ytics mirror
set format x "%g"
set xlabel "time (ns)"
set ylabel "error (% of the step)"
set logscale y
set yrange [0.001:100]
set format y "%g"
set key top right
set arrow from graph 0, first limit to graph 1, first limit nohead dt 2 lw 1.5 lc rgb "#c0392b"
set label sprintf("limit %g %%", limit) at graph 0.01, first limit left offset 0,0.8 tc rgb "#c0392b"
set label sprintf("%.3f %% at %g ns", reading, readtime) at first readtime, first reading right offset -1,-0.9
plot $error using 1:2 with lines lw 1.5 lc rgb "#1f4e8c" title "phase 2 of the step", \
     $read using 1:2 with points pt 7 ps 1.2 lc rgb "#c0392b" notitle
unset multiplot
