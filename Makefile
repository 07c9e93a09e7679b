CONFIG := signoff/muldiv.toml

.PHONY: sim test signoff sweep bench clean

# Modulator at the typical corner
sim:
	signoff sim $(CONFIG) modulator --corner typical

# Measurement tests
test:
	tclsh tests/all.tcl

# Whole sign-off, every configuration
signoff:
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
