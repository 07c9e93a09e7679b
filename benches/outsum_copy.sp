* outsum_copy: copy error of outsum at the grid-corner diode currents of both ranges, copy drain on the 0.3 V output
vdd vdd 0 {vdd}
isum 0 sum 4n
xdut sum out 0 outsum
vout out 0 0.3

.control
set num_threads=1

* The diode carries I_0 + I_sum: I_0 is 4 nA (low range) or 40 nA (high
* range) and I_sum reaches the full scale of 3.2 or 32 nA either way. The
* error is taken in percent of the range's full scale.
let worst = 0
set scale = 1
foreach range low high
  let fraction = -1
  foreach side minus zero plus
    let current = (4 + 3.2 * fraction) * $scale * 1e-9
    alter isum dc = $&current
    op
    let error = 100 * (-i(vout) - current) / (3.2e-9 * $scale)
    if abs(error) > abs(worst)
      let worst = error
    end
    echo "{$range}_copy_{$side}_pct = $&error"
    let fraction = fraction + 1
  end
  set scale = 10
end
echo "copy_worst_pct = $&worst"
.endc
.end
