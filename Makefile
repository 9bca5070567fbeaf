# ==============================================================================
# Makefile : Rufref build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rufref.toml

include rtl/Makefile.logic

.PHONY: all netlists demo unit signoff test crossings clean

all: netlists

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists: logic cells/rufref_mux.sp benches/resistor_noise.sp

cells/rufref_mux.sp: scripts/write_mux.py
	$(PYTHON) scripts/write_mux.py $@

benches/resistor_noise.sp: scripts/write_resistor_noise.py $(wildcard cells/*.sp)
	$(PYTHON) scripts/write_resistor_noise.py --cells cells --output $@

# ------------------------------------------------------------------------------
# Main job: power-up at the typical corner
# ------------------------------------------------------------------------------

demo: netlists
	$(SIGNOFF) sim $(CONFIG) ramp_fast --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

# The generated netlists are rebuilt from source and must equal the committed
# ones.
test:
	$(MAKE) -B netlists
	git diff --exit-code -- cells/rufref_logic.sp cells/rufref_mux.sp benches/resistor_noise.sp
	$(MAKE) unit
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

CROSSING_CORNERS := xc_fast_hot_low_supply xc_fast_hot_passive_high
CROSSING_BENCHES := ramp_fast ramp_slow dip enable codes psrr loop tempco

crossings: netlists
	mkdir -p build
	cat $(CONFIG) benches/crossings.toml > build/crossings.toml
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim build/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
