* noise: output noise current of iout, both inputs at 3 nA, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 3n ac 1
iin2 0 iin2 dc 3n
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

* OUTPUT CURRENT AS A VOLTAGE
* .noise needs a node voltage, so a unit-gain CCVS turns the current into
* the load into v(sense); its density in V per root Hz reads as A per root Hz.
hsense sense 0 vload 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense) iin1 dec 20 1 10k
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
setplot noise2
let total = 1e12 * onoise_total
echo "noise_pa = $&total"
.endc
.end
