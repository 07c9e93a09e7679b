CONFIG := signoff/muldiv.toml
CROSSING_BENCHES := grid_low grid_high headroom divide bias_outputs

empty :=
space := $(empty) $(empty)
comma := ,

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/rows.tcl layout/stacks.tcl,$(wildcard layout/*.tcl)))
PICTURES := $(patsubst build/layout/%.gds,doc/layout/%.png,$(LAYOUTS))

.PHONY: sim test signoff sweep bench layout pictures crossings mismatch datasheet-runs pnp plots model linearity spectrum clean

# Modulator at the typical corner
sim: layout
	signoff sim $(CONFIG) modulator --corner typical

# Measurement tests
test:
	tclsh tests/all.tcl

# Layouts from their Magic scripts
layout: $(LAYOUTS)

# Magic exits cleanly after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/stacks.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -f $@

# Layout pictures for the documents
pictures: $(PICTURES)

doc/layout/%.png: build/layout/%.gds doc/layout/picture.py
	$(PYTHON_EXE) doc/layout/picture.py $< $@

# Whole sign-off, every configuration
signoff: layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# One bench at one corner: make bench BENCH=loop CORNER=slow_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),typical)

# Device sweep at the three corners
sweep:
	tclsh sweep/devices.tcl

# Crossings of the supply, temperature and passive corners, outside CI
CROSSINGS := slow_cold_high,fast_hot_low,slow_hot_low,fast_cold_high,slow_cold_fast_passives,fast_hot_slow_passives
crossings: layout
	signoff sim sweep/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out build/crossings

# Mismatch records outside CI: feedthrough at slow_cold, output offset at typical
mismatch:
	signoff sim $(CONFIG) feedthrough --corner slow_cold --samples 300 --schematic -j 4 --out build/mismatch/feedthrough
	tclsh sweep/mismatch.tcl build/mismatch/feedthrough feedthrough slow_cold ft_pct
	signoff sim $(CONFIG) offset --corner typical --samples 30 --schematic -j 4 --out build/mismatch/offset
	tclsh sweep/mismatch.tcl build/mismatch/offset offset typical low_pa high_pa

# Datasheet runs outside CI: benches that no row uses, and the curves
DATASHEET_BENCHES := divide_wave noref noise grid_low grid_high bandwidth ripple offset
DATASHEET_CORNERS := typical slow_cold fast_hot
PLOTS := $(patsubst %.gp,%.png,$(filter-out %/style.gp,$(wildcard doc/datasheet/*.gp)))

# signoff sim exits 1 when a row is missed, as several are, so its status
# is not the check here; every bench must print figures at every corner.
datasheet-runs: layout pnp
	mkdir -p build
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) \
		-j 2 --out build/datasheet > build/datasheet.log 2>&1; cat build/datasheet.log
	for bench in $(DATASHEET_BENCHES); do for corner in $(DATASHEET_CORNERS); do \
		grep -q "^$$bench $$corner: [a-z0-9_]*=" build/datasheet.log \
			|| { echo "$$bench at $$corner printed no figures"; exit 1; }; \
	done; done

# Vertical PNP of the DTMOS sources from the kit's pnpMPA
pnp:
	mkdir -p build/pnp
	cd build/pnp && ngspice -b $(CURDIR)/sweep/pnp.sp > pnp.log 2>&1
	grep '^vsg' build/pnp/pnp.log

# Datasheet curves from the datasheet runs
plots: $(PLOTS)

# gnuplot only warns about a missing data file, so the warning fails the plot.
doc/datasheet/%.png: doc/datasheet/%.gp doc/datasheet/style.gp build/datasheet.log
	@output=$$(gnuplot -e "data='build/datasheet/spec'" $< 2>&1); echo "gnuplot $<"; \
	if [ -n "$$output" ]; then echo "$$output"; fi; \
	case "$$output" in *"Cannot find or open"*) rm -f $@; exit 1;; esac

# Model records outside CI: the model bench at every corner, then a fine
# linearity map of both ranges and a one-second modulator spectrum on the model
model: layout
	signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot -j 2 --out build/model

linearity: model
	tclsh sweep/records.tcl linearity build/model build/records

spectrum: model
	tclsh sweep/records.tcl spectrum build/model build/records

clean:
	rm -rf build
