# ============================================================================
# Makefile  Rotsa build, sign-off and tests
# ============================================================================

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists coeffs run main test pytest clean

all: netlists build/seq/rotsa_seq.vvp

# ----------------------------------------------------------------------------
# Leaf cell netlists from the schematics
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Sequencer for the wake bench (Icarus through d_cosim)
# ----------------------------------------------------------------------------

build/seq/rotsa_seq.vvp: rtl/rotsa_seq.sv tb/rotsa_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/rotsa_seq_cosim.sv rtl/rotsa_seq.sv

# ----------------------------------------------------------------------------
# Coefficient study, sign-off, main job and tests
# ----------------------------------------------------------------------------

coeffs:
	PYTHONPATH=python $(PYTHON) -m rotsa.coeffs

run: all
	signoff run signoff/rotsa.toml

main: all
	signoff sim signoff/rotsa.toml main --corner tt

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

test: run pytest
