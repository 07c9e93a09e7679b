CONFIG := signoff/muldiv.toml

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/rows.tcl,$(wildcard layout/*.tcl)))
PICTURES := $(patsubst build/layout/%.gds,doc/layout/%.png,$(LAYOUTS))

.PHONY: sim test signoff sweep bench layout pictures clean

# Modulator at the typical corner
sim:
	signoff sim $(CONFIG) modulator --corner typical

# Measurement tests
test:
	tclsh tests/all.tcl

# Layouts from their Magic scripts
layout: $(LAYOUTS)

# Magic exits cleanly after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl layout/rows.tcl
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
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),typical)

# Device sweep at the three corners
sweep:
	tclsh sweep/devices.tcl

clean:
	rm -rf build
