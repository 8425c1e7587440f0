# Gain error over the corners

load "scripts/datasheet/style.gp"
set title "Gain error at each corner, trim code found at tt_1p20V_27C"
set ylabel "gain error magnitude (%)"
set yrange [0:top]
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.85 border -1
set boxwidth 0.9
set grid noxtics ytics
set key top left

# Mark the limit
set arrow from graph 0, first limit to graph 1, first limit nohead dt 2 lw 1.5 lc rgb "#c0392b"
set label sprintf("limit %g %%", limit) at graph 0.99, first limit right offset 0,0.8 tc rgb "#c0392b"

plot $gain using 2:xtic(1) title sprintf("untrimmed, code %s", middle) lc rgb "#9db4d3", \
     '' using 3 title sprintf("trimmed, code %s held", held) lc rgb "#1f4e8c"
