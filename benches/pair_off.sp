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

* Within a range each point starts from the one before, and x starts at
* vcm, because a fresh start at x = vcm - 80 mV fell back to a transient
* in the high range at fast_hot.
foreach range 0 1
  alterparam range = $range
  reset
  foreach level 0.2 0.35
    foreach offset 0 -0.08 0.08
      alter vvcm dc = $level
      let x = $level + $offset
      alter vx dc = x
      op

      * Every device's terminal currents, for the post to sum by net. The
      * extracted cell renames its devices, so none is named here.
      echo "pair_off case range $range vcm $level offset $offset"
      show all : ige ibe ide ise
    end
  end
end
.endc
.end
