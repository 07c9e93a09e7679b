load "doc/datasheet/style.gp"
set output "doc/datasheet/ripple.png"

set title "Output ripple, 10 mV on vdd, inputs at 3 nA, low range, bias/ota/tails extracted"
set xlabel "frequency (Hz)"
set ylabel "|I_out| (pA)"
set logscale xy
set xtics ("1" 1, "10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7)
set xrange [1e3:1e6]
set yrange [1:1000]
set ytics ("1" 1, "10" 10, "100" 100, "1000" 1000)
set key top left font ",8"
set arrow from 10e3, graph 0 to 10e3, graph 1 nohead ls 9
set arrow from 100e3, graph 0 to 100e3, graph 1 nohead ls 9

plot \
    for [c=1:3] sprintf("%s/ripple/%s/ripple.dat", data, word(corners, c)) skip 1 \
        using 1:($2 * 1e12) with lines ls c title word(corners, c), \
    64 ls 9 title "64 pA"
