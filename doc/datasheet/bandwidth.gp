load "doc/datasheet/style.gp"
set output "doc/datasheet/bandwidth.png"

set title "Product gain, high range, other input at 20 nA, bias/ota/tails extracted"
set xlabel "frequency (Hz)"
set ylabel "I_out / I_in (dB)"
set logscale x
set xtics ("1" 1, "10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7)
set xrange [100:1e7]
set yrange [-50:0]
set key bottom left font ",8"
set arrow from 40e3, graph 0 to 40e3, graph 1 nohead ls 9

# Low-frequency gain is I_in2/I_B1 = 0.4 for either input.
plot \
    for [c=1:3] sprintf("%s/bandwidth/%s/in1.dat", data, word(corners, c)) skip 1 \
        using 1:(20 * log10($2 / 1e-9)) with lines ls c title word(corners, c)." in1", \
    for [c=1:3] sprintf("%s/bandwidth/%s/in2.dat", data, word(corners, c)) skip 1 \
        using 1:(20 * log10($2 / 1e-9)) with lines ls c dt 2 title word(corners, c)." in2"
