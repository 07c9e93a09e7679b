* input_pin: iin1 pin level and copy out of x at the grid-corner pin currents of both ranges
vdd vdd 0 {vdd}
xdut pin x vbl pb vdd 0 input

* BIAS
* The master gate and the cascode gate vbl are built here as in the bias
* cell: ten 2/8 units on the reference, and a 2/8 unit feeding a diode of
* 128 units of 0.5/0.5. The high range puts ten times the reference into
* all ten master units, which sets the same gate as one unit at 5 nA. With
* the whole bias cell in the deck, operating points at slow_cold fell back
* to a transient.
iref pb 0 5n
xmaster pb pb vdd vdd sg13_lv_pmos w=20u l=8u ng=10
xfeed vbl pb vdd vdd sg13_lv_pmos w=2u l=8u
xdiode vbl 0 cascodegate

.subckt eightunits top gate bottom
xu1 top gate n1 0 sg13_lv_nmos w=0.5u l=0.5u
xu2 n1 gate n2 0 sg13_lv_nmos w=0.5u l=0.5u
xu3 n2 gate n3 0 sg13_lv_nmos w=0.5u l=0.5u
xu4 n3 gate n4 0 sg13_lv_nmos w=0.5u l=0.5u
xu5 n4 gate n5 0 sg13_lv_nmos w=0.5u l=0.5u
xu6 n5 gate n6 0 sg13_lv_nmos w=0.5u l=0.5u
xu7 n6 gate n7 0 sg13_lv_nmos w=0.5u l=0.5u
xu8 n7 gate bottom 0 sg13_lv_nmos w=0.5u l=0.5u
.ends eightunits

.subckt cascodegate top bottom
xs1 top top m1 eightunits
xs2 m1 top m2 eightunits
xs3 m2 top m3 eightunits
xs4 m3 top m4 eightunits
xs5 m4 top m5 eightunits
xs6 m5 top m6 eightunits
xs7 m6 top m7 eightunits
xs8 m7 top m8 eightunits
xs9 m8 top m9 eightunits
xs10 m9 top m10 eightunits
xs11 m10 top m11 eightunits
xs12 m11 top m12 eightunits
xs13 m12 top m13 eightunits
xs14 m13 top m14 eightunits
xs15 m14 top m15 eightunits
xs16 m15 top bottom eightunits
.ends cascodegate

* OPERATING POINT GUESS
.nodeset v(vbl)=0.3 v(pb)=0.48 v(pin)=0.055
.nodeset v(xdut.nd)=0.27 v(xdut.c)=0.055 v(xdut.g2)=0.24

* PIN AND OUTPUT
* The pin takes I_S + I_in1, 1 to 9 nA in the low range and 10 to 90 nA in
* the high range. x is held near vcm.
ipin 0 pin 1n
vx x 0 0.2

.control
set num_threads=1

* Each range is one sweep from its lowest current, because separate
* operating points at 5 and 9 nA fell back to a transient at slow_cold.
* The copy figures carry the current of the 1 TOhm shunts on the stack
* nodes, 30 to 40 pA, which the pin level does not see.
set highest = 0
set worst = 0
set scale = 1
set sweep = "1n 9n 1n"
foreach range low high
  if $scale > 1
    alter iref dc = 50n
    alter vx dc = 0.3
  end
  dc ipin $sweep
  foreach index 0 4 8
    let current = ($index + 1) * $scale * 1e-9
    let label = ($index + 1) * $scale
    set label = "$&label"
    let level = 1000 * v(pin)[$index]
    let error = 100 * (-i(vx)[$index] / current - 1)
    echo "pin_{$label}_mv = $&level"
    echo "copy_{$label}_pct = $&error"
    if level > $highest
      set highest = "$&level"
    end
    if abs(error) > abs($worst)
      set worst = "$&error"
    end
  end
  set scale = 10
  set sweep = "10n 90n 10n"
end
echo "pin_max_mv = $highest"
echo "copy_worst_pct = $worst"
.endc
.end
