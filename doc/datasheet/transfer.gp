load "doc/datasheet/style.gp"
set output "doc/datasheet/transfer.png"

# Each grid quadrant file holds five blocks of five points: iin1 steps
# outward inside each iin2 step, from zero. Rows 5j to 5j+4 carry |I_in2| = j steps.
set multiplot layout 1,2 title "Output against I_in1, typical, bias/ota/tails extracted (dashed: ideal)"
set xlabel "I_in1 (nA)"
set ylabel "I_out (nA)"
set key top center font ",7" maxrows 3 samplen 2 width -2

do for [range in "low high"] {
    step = (range eq "low") ? 1.0 : 10.0
    bias = 5.0 * step
    set title sprintf("%s range (I_B1 = %g nA)", range, bias)
    folder = sprintf("%s/grid_%s/typical", data, range)
    set xrange [-4.4 * step:4.4 * step]
    set yrange [-4.5 * step:6.5 * step]
    plot \
        for [j=0:4:2] folder."/grid_pp.dat" skip 1 every ::(5*j)::(5*j+4) using ($1*1e9):($2*1e9) \
            with linespoints ls (j/2 + 1) title sprintf("I_in2 = +%g nA", j*step), \
        for [j=0:4:2] folder."/grid_np.dat" skip 1 every ::(5*j)::(5*j+4) using ($1*1e9):($2*1e9) \
            with linespoints ls (j/2 + 1) notitle, \
        for [j=2:4:2] folder."/grid_pn.dat" skip 1 every ::(5*j)::(5*j+4) using ($1*1e9):($2*1e9) \
            with linespoints ls (j/2 + 1) dt 3 title sprintf("I_in2 = -%g nA", j*step), \
        for [j=2:4:2] folder."/grid_nn.dat" skip 1 every ::(5*j)::(5*j+4) using ($1*1e9):($2*1e9) \
            with linespoints ls (j/2 + 1) dt 3 notitle, \
        for [j=-4:4:2] x * j * step / bias ls 9 notitle
}
unset multiplot
