load "doc/datasheet/style.gp"
set output "doc/datasheet/error.png"

# Rows 5j to 5j+4 of each quadrant file carry |I_in2| = j steps; the
# error is signed against I_in1*I_in2/I_B1, in percent of full scale.
set multiplot layout 1,2 title "Multiplication error over the 9 x 9 grid, bias/ota/tails extracted"
set xlabel "I_in1 (nA)"
set ylabel "error (% of full scale)"
set key bottom left font ",8" samplen 1

do for [range in "low high"] {
    step = (range eq "low") ? 1.0 : 10.0
    bias = 5.0 * step
    scale = 3.2 * step
    set title sprintf("%s range, all nine I_in2 (limit 8 %%)", range)
    set xrange [-4.5 * step:4.5 * step]
    set yrange [-60:60]
    error(in1, row, sign, out) = (out * 1e9 - in1 * 1e9 * sign * int(row / 5) * step / bias) / scale * 100
    plot \
        for [c=1:3] for [quadrant in "pp pn np nn"] \
            sprintf("%s/grid_%s/%s/grid_%s.dat", data, range, word(corners, c), quadrant) skip 1 \
            using ($1*1e9):(error($1, $0, (quadrant[2:2] eq "p") ? 1 : -1, $2)) \
            with points ls c title (quadrant eq "pp" ? word(corners, c) : ""), \
        8 ls 9 notitle, -8 ls 9 notitle
}
unset multiplot
