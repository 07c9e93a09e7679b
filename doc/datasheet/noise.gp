load "doc/datasheet/style.gp"
set output "doc/datasheet/noise.png"

set title "Output noise from .noise, inputs at 3 nA, low range, bias/ota/tails extracted"
set xlabel "frequency (Hz)"
set ylabel "output noise (fA/sqrt(Hz))"
set logscale xy
set xtics ("1" 1, "10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7)
set xrange [1:1e4]
set key top right font ",8"

plot for [c=1:3] sprintf("%s/noise/%s/noise.dat", data, word(corners, c)) skip 1 \
    using 1:($2 * 1e15) with lines ls c title word(corners, c)
