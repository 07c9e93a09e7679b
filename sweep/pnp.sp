* pnp: vertical PNP of a DTMOS source, the kit's pnpMPA at 70 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs

* SOURCE AREA
* The kit's sg13_lv_pmos fills in the source area of an even finger count
* as (w/ng)*2*z1 with z1 = 0.34 um, so the 2/10 two-finger DTMOS device of
* the ota cell has 0.68 um2 of source diffusion in its well.
.param w=2u ng=2 z1=0.34u
.param source_area={w / ng * 2 * z1}

* EMITTER, WELL AND SUBSTRATE
* Emitter is the source diffusion, base the well (tied to the gate), and
* collector the substrate; the well is held at the substrate level.
veb e 0 0
vbase b 0 0
vsub c 0 0
* One um2 of emitter, with the collector area in the kit's default ratio
xunit c b e pnpMPA a=1p p=4u ac=6.67p pc=10.3u
vebs es 0 0
vbases bs 0 0
vsubs cs 0 0
xsource cs bs es pnpMPA a={source_area} p=4u ac={6.67 * source_area} pc=10.3u

.control
set num_threads=1
option temp=70

* ESTIMATES
* Largest DTMOS V_SG from the headroom testbench: 292 mV at fast_hot
* (70 C), 380 mV with slow transistors at 0.75 V and 70 C (the crossings),
* and 359 mV at typical and 410 mV at slow_cold, both taken here at 70 C
* as a bound.
foreach vsg 0.292 0.359 0.380 0.410
  alter veb dc = $vsg
  alter vebs dc = $vsg
  op
  let unit = -1e12 * i(veb)
  let sink = 1e12 * i(vsub)
  let device = -1e12 * i(vebs)
  let device_sink = 1e12 * i(vsubs)
  echo "vsg $vsg V: $&unit pA/um2 emitter, $&sink pA/um2 to substrate, $&device pA and $&device_sink pA per DTMOS device"
end
.endc
.end
