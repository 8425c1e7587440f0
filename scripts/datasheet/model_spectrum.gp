# Output spectrum of the model

load "scripts/datasheet/style.gp"
set title title
set xlabel "frequency (MHz)"
set ylabel "power (dBFS)"
set key top right
plot $spectrum using ($1/1e6):2 with lines lw 1 lc rgb "#1f4e8c" \
     title sprintf("SNDR %.1f dB, noise %.0f uV rms", sndr, 1e6*noise)
