# Gain over the trim codes

load "scripts/datasheet/style.gp"
set title "Gain over the trim codes"
set xlabel "trim code"
set ylabel "gain"
set xrange [-0.5:31.5]
set xtics 0,4,31
set format y "%.3f"
set key top right

# Mark the target and the held code
set arrow from graph 0, first 2.0 to graph 1, first 2.0 nohead dt 2 lc rgb "#c0392b"
set arrow from first held, graph 0 to first held, graph 1 nohead dt 3 lc rgb "#606060"
set label sprintf("code %s held", heldbits) at first held, graph 0.05 left offset 0.5,0

plot for [i=2:5] $model using 1:i with lines lw 1.5 title "model, ".word(corners, i-1), \
     $array using 1:2 with points pt 7 ps 0.6 lc rgb "#000000" title "transistors, .ac, ".word(corners, 1), \
     $readings using 1:2 with points pt 6 ps 1.5 lw 1.5 lc rgb "#c0392b" title "tester readings, ".word(corners, 1)
