# ==============================================================================
# Makefile   build, convert and sign off meadow-twostep
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all tables netlist typ crossings corners check test signoff clean

all: netlist rtl

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m meadow.tables

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

GENERATED := cells/meadow_adc.spice cells/coarse_ladder.spice cells/fine_ladder.spice \
             benches/fine_flash.inc

netlist: $(GENERATED)

$(GENERATED): scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py cells benches

netlist: cells/residue_amp.spice

cells/residue_amp.spice: scripts/gen_residue_amp.py
	$(PYTHON) scripts/gen_residue_amp.py cells

include mk/rtl.mk

# ------------------------------------------------------------------------------
# Conversion at typical
# ------------------------------------------------------------------------------

TYP_RUN := build/signoff/meadow.sim.sine/spec/sine/tt_1v20_27

typ: netlist rtl
	signoff sim signoff/meadow.toml sine --corner tt_1v20_27
	cat $(TYP_RUN)/post.log

# ------------------------------------------------------------------------------
# Amplifier benches at the crossings
# ------------------------------------------------------------------------------

crossings: netlist
	$(PYTHON) crossings/run.py

# ------------------------------------------------------------------------------
# Model figures at the corners
# ------------------------------------------------------------------------------
# Each corner's block figures are recorded in build/model/figures by the
# model bench's run at that corner; a corner without a record fails.

MODEL_CORNERS := tt_1v20_27 ss_1v08_85 ss_1v08_0 ff_1v32_0

corners:
	@status=0 ; \
	for corner in $(MODEL_CORNERS) ; do \
	    $(PYTHON) -m meadow.model --corner $$corner --describe || status=1 ; \
	done ; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: netlist rtl
	$(PYTHON) -m pytest -q tests

check: test
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac ; \
	    signoff run $$config || exit 1 ; \
	done
	cat signoff/pending

clean:
	rm -rf build
