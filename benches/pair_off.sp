* pair_off: current that the deselected DTMOS pair draws from x, one OTA wired as OTA1

.param range=0
.param unit={5n + 45n*range}

vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {range*vdd}
vlo lo 0 {(1 - range)*vdd}

* TAIL
iref ref 0 {unit}
XPD ref ref vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT tail ref vdd vdd sg13_lv_pmos w=12u l=10u ng=4

* OTA1
* inn and out share x, as in the top. x is held by a source so that the
* pair's own output current has somewhere to go.
vvcm vcm 0 0.2
vx x 0 0.2
xdut vcm x tail x hi lo vss ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Within a range each point starts from the one before, and x starts at
* vcm, because a fresh start at x = vcm - 80 mV fell back to a transient
* in the high range at fast_hot.
let case = 0
foreach range 0 1
  alterparam range = $range
  reset
  foreach level 0.2 0.35
    foreach offset 0 -0.08 0.08
      let x = $level + $offset
      alter vvcm dc = $level
      alter vx dc = x
      op

      * Terminal currents, positive out of the device. The deselected x
      * device has its gate and well on x, and the drain switch on its x
      * side has its source on out, which is x here.
      if $range = 0
        let gate = @n.xdut.xph2.nsg13_lv_pmos[ige] + @n.xdut.xph2.nsg13_lv_pmos[ibe]
        let switch = @n.xdut.xdh2.nsg13_lv_pmos[ide]
        let inner = @n.xdut.xdh1.nsg13_lv_pmos[ide]
      else
        let gate = @n.xdut.xpl2.nsg13_lv_pmos[ige] + @n.xdut.xpl2.nsg13_lv_pmos[ibe]
        let switch = @n.xdut.xdl2.nsg13_lv_pmos[ide]
        let inner = @n.xdut.xdl1.nsg13_lv_pmos[ide]
      end
      let draw = -(gate + switch)
      let n1 = inner
      let selected = $range
      let common = $level
      let difference = $offset
      wrdata pair_off_{$&case}.dat selected common difference draw n1
      let case = case + 1
    end
  end
end
.endc
.end
