load "doc/datasheet/style.gp"
set output "doc/datasheet/divide.png"

set title "Divider, high range, last period of the 250 Hz triangle, bias/ota/tails extracted"
set xlabel "I_B1 (nA)"
set ylabel "I_out (nA)"
set xrange [38:62]
set yrange [0:12]
set key top right font ",8"

plot \
    for [c=1:3] sprintf("%s/divide_wave/%s/divide_wave.dat", data, word(corners, c)) skip 1 \
        using ($1 >= 5e-3 ? $2 * 1e9 : NaN):($3 * 1e9) with lines ls c title word(corners, c), \
    200 / x ls 9 lw 2 title "200 nA^2 / I_B1"
