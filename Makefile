# ==============================================================================
# Makefile : Rufref build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rufref.toml

include rtl/Makefile.logic

.PHONY: all netlists demo unit signoff test clean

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
	$(PYTHON) -m pytest -q tests
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
