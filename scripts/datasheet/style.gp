# Common plot style

set terminal pngcairo size 720,420 font "DejaVu Sans,10" noenhanced
set output output
set grid lc rgb "#d0d0d0"
set border lc rgb "#404040"
set key opaque box lc rgb "#a0a0a0"
