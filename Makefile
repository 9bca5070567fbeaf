# ==============================================================================
# Makefile : Rufref build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
KLAYOUT ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG  := signoff/rufref.toml
CORE    := signoff/rufref_core.toml

include rtl/Makefile.logic

.PHONY: all netlists layout picture plots demo model unit signoff test crossings high-part seed-cases slow-fall clean

all: netlists layout

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists: logic cells/rufref_core.sp cells/rufref_mux.sp benches/resistor_noise.sp

cells/rufref_core.sp: scripts/write_core.py
	$(PYTHON) scripts/write_core.py $@

cells/rufref_mux.sp: scripts/write_mux.py
	$(PYTHON) scripts/write_mux.py $@

benches/resistor_noise.sp: scripts/write_resistor_noise.py $(wildcard cells/*.sp)
	$(PYTHON) scripts/write_resistor_noise.py --cells cells --output $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# Magic's extraction carries the drawn resistor lengths, and the rewrite
# gives them the schematic's body coefficient.

GDS       := build/gds/rufref_core.gds
EXTRACTED := build/extracted/rufref_core.spice

layout: build/extracted/rufref_core_tc.spice

$(GDS): layout/rufref_core.py scripts/write_core.py
	$(KLAYOUT) layout/rufref_core.py

$(EXTRACTED): $(GDS) cells/rufref_core.sp $(CORE)
	$(SIGNOFF) extract -D extracted= $(CORE) rufref_core

build/extracted/rufref_core_tc.spice: $(EXTRACTED) scripts/extracted_tc.py scripts/write_core.py
	$(PYTHON) scripts/extracted_tc.py $< $@

picture: $(GDS)
	$(KLAYOUT) scripts/draw_layout_png.py $(GDS) doc/layout.png

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Drawn from the build folder that make test leaves. The model histogram needs
# the model bench's samples; PLOT_OPTIONS=--without-model leaves it out.

PLOT_OPTIONS ?=

plots:
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_OPTIONS)

# ------------------------------------------------------------------------------
# Main job: power-up at the typical corner
# ------------------------------------------------------------------------------

demo: netlists layout
	$(SIGNOFF) sim $(CONFIG) ramp_fast --corner tt

# ------------------------------------------------------------------------------
# Model alone: its tests, then its bench at the typical corner
# ------------------------------------------------------------------------------

MODEL_TESTS := tests/test_model_laws.py tests/test_model_core.py tests/test_model_inputs.py

model: netlists layout
	$(PYTHON) -m pytest -q $(MODEL_TESTS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# The generated netlists are rebuilt from source and must equal the committed
# ones.
test:
	$(MAKE) -B netlists
	git diff --exit-code -- cells/rufref_logic.sp cells/rufref_core.sp cells/rufref_mux.sp benches/resistor_noise.sp
	$(MAKE) -B layout
	$(MAKE) unit
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

CROSSING_CORNERS := xc_fast_hot_low_supply xc_fast_hot_passive_high
CROSSING_BENCHES := ramp_fast ramp_slow dip enable brownout codes psrr loop tempco

# Every bench runs at every crossing, and a miss is counted rather than
# stopping the rest, so that the log records every figure.
crossings: netlists layout
	mkdir -p build
	cat $(CONFIG) benches/crossings.toml > build/crossings.toml
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim build/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
	    done; \
	done > build/crossings.log 2>&1; cat build/crossings.log; exit $$status

# ------------------------------------------------------------------------------
# High part, outside CI
# ------------------------------------------------------------------------------
# A copy of the committed tree with TOP about 66 mV high, simulated on the
# schematic core at the corners where M3 has the least headroom.

HIGH_PART := build/high_part

high-part:
	rm -rf $(HIGH_PART)
	mkdir -p $(HIGH_PART)
	git archive HEAD | tar -x -C $(HIGH_PART)
	cd $(HIGH_PART) && patch -p1 < tests/cases/high_part.patch
	cd $(HIGH_PART) && $(PYTHON) scripts/write_core.py cells/rufref_core.sp
	cd $(HIGH_PART) && for corner in slow_cold slow_cold_passive_low; do \
	    $(SIGNOFF) sim $(CONFIG) tempco --corner $$corner --schematic --samples 0 || exit 1; \
	done > $(CURDIR)/build/high_part.log 2>&1; status=$$?; cat $(CURDIR)/build/high_part.log; exit $$status

# ------------------------------------------------------------------------------
# Mismatch seed cases, outside CI
# ------------------------------------------------------------------------------
# signoff sim numbers its samples from seed 1 and takes no single seed, so the
# tempco deck it writes for sample 1 is rerun with only its seed line changed.
# Seed 100 once stopped at 95 C on a false solution of the resistor model
# (note 72).

SEED_CASES  := 100
SEED_FOLDER := build/seed_cases

seed-cases: netlists layout
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 2 --out $(SEED_FOLDER)/signoff -j 1
	status=0; \
	for seed in $(SEED_CASES); do \
	    $(PYTHON) scripts/seed_case.py --signoff $(SEED_FOLDER)/signoff --seed $$seed --out $(SEED_FOLDER) || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Slow supply fall, outside CI
# ------------------------------------------------------------------------------
# The bench has no row and its own configuration, so signoff run never starts
# it. The corners run side by side, one core each, fast_hot first since it
# takes longest; SLOW_FALL_JOBS caps how many run at once.

SLOW_FALL         := benches/slow_fall.toml
SLOW_FALL_CORNERS ?= fast_hot tt slow_cold
SLOW_FALL_JOBS    ?= 3
SLOW_FALL_FOLDER  := build/slow_fall

slow-fall: netlists layout
	rm -rf $(SLOW_FALL_FOLDER)
	mkdir -p $(SLOW_FALL_FOLDER)
	printf '%s\n' $(SLOW_FALL_CORNERS) | xargs -P $(SLOW_FALL_JOBS) -I CORNER sh -c \
	    '$(SIGNOFF) sim $(SLOW_FALL) slow_fall --corner CORNER --out $(SLOW_FALL_FOLDER)/CORNER -j 1 \
	         > $(SLOW_FALL_FOLDER)/CORNER.log 2>&1; echo $$? > $(SLOW_FALL_FOLDER)/CORNER.status'
	cat $(SLOW_FALL_FOLDER)/*.log
	$(PYTHON) scripts/write_slow_fall.py --runs $(SLOW_FALL_FOLDER) --corners "$(SLOW_FALL_CORNERS)" --output doc/slow_fall.md

clean:
	rm -rf build
