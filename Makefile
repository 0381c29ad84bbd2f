# ============================================================================
# Makefile  Rotsa build, sign-off and tests
# ============================================================================

PYTHON   ?= python3
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists coeffs run main model crossed test pytest clean layout core-lvs core-png logic merged settings mismatch

all: netlists layout merged build/seq/rotsa_seq.vvp build/seq/rotsa_seq.spice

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
# Fast-loop core layout, its LVS schematic and its plot
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := att th gm comp dff clkbuf

layout: build/layout/core.gds core-lvs

# Magic reads back any cell left in its folder, so every run starts empty.
build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@grep "^core:" build/layout/magic.log
	@test -s $@

core-lvs: build/lvs/core.spice

build/lvs/core.spice: netlist/core.spice $(CORE_CELLS:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	( echo "* core.spice  LVS schematic of the fast-loop core (generated)"; \
	  echo "* Written by make from netlist/core.spice and the leaf netlists in"; \
	  echo "* build/netlist. Do not edit."; \
	  for cell in $(CORE_CELLS); do \
	    sed -n -e 's/^\*\*\.subckt /.subckt /p' -e 's/^\*\*\.ends/.ends/p' -e '/^[X+]/p' build/netlist/$$cell.spice; \
	  done; \
	  cat netlist/core.spice ) > $@

# The benches simulate this one: Magic's extraction with parallel fingers
# merged and shorted dummies dropped, every capacitor kept. Magic's own
# netlist is extracted with the core's extracted key emptied, since the
# merged file it names does not exist yet.
merged: build/merged/core.spice

build/merged/core.spice: build/layout/core.gds build/lvs/core.spice python/rotsa/fingers.py
	signoff extract signoff/core.toml core -D core_extracted=
	PYTHONPATH=python $(PYTHON) -m rotsa.fingers build/extracted/core.spice -o $@

core-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds $@

# ----------------------------------------------------------------------------
# Sequencer: the wake bench's copy (Icarus through d_cosim) and its own benches
# ----------------------------------------------------------------------------

build/seq/rotsa_seq.vvp: rtl/rotsa_seq.sv tb/rotsa_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/rotsa_seq_cosim.sv rtl/rotsa_seq.sv

# Bench around the model and reset test, the logic bench of signoff/rotsa.toml
logic:
	PYTHONPATH=python $(PYTHON) -m rotsa.logic build/logic

# ----------------------------------------------------------------------------
# Sequencer for the pd bench: stock flow, then the kit's cells in SPICE
# ----------------------------------------------------------------------------

SC_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_RESULTS := build/flow/results/sky130hd/rotsa_seq/base

build/flow/figures.txt: rtl/rotsa_seq.sv flow/config.mk flow/rotsa_seq.sdc flow/run.sh python/rotsa/flow_figures.py
	@mkdir -p $(@D)
	flow/run.sh build/flow > $@.tmp
	mv $@.tmp $@

build/seq/rotsa_seq.spice: build/flow/figures.txt python/rotsa/routed_netlist.py
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m rotsa.routed_netlist $(SEQ_RESULTS)/6_final.v \
	  --def $(SEQ_RESULTS)/6_final.def --spice $(SC_HD)/spice/sky130_fd_sc_hd.spice \
	  --lef $(SC_HD)/lef/sky130_fd_sc_hd.lef --name rotsa_seq --ports "clk pd int_rst ready" --out $@

# ----------------------------------------------------------------------------
# Simulator settings of the loop benches, judged outside CI (doc/cpu_time.rst)
# ----------------------------------------------------------------------------
# make settings SETTINGS_CANDIDATES="step_1n klu" SETTINGS_DC=step_1n
# The replay stage runs settings/settings.toml's replay bench at each corner
# for the named settings (all when empty). The dc stage runs the sign-off
# dc bench at tt with its 10 samples, ss_cold and ff_hot, keeps each run
# folder, and runs them again with SETTINGS_DC. Every stage runs at most
# SETTINGS_JOBS ngspice runs at once.

SETTINGS_STAGES     ?= replay dc
SETTINGS_CORNERS    ?= tt ss_cold ff_hot
SETTINGS_CANDIDATES ?=
SETTINGS_DC         ?=
SETTINGS_JOBS       ?= 4
SETTINGS_OUT        := build/settings

settings: all
	@set -e; \
	if echo "$(SETTINGS_STAGES)" | grep -qw replay; then \
	  for corner in $(SETTINGS_CORNERS); do \
	    SETTINGS_CANDIDATES="$(SETTINGS_CANDIDATES)" SETTINGS_JOBS=$(SETTINGS_JOBS) \
	      signoff sim -j $(SETTINGS_JOBS) settings/settings.toml replay --corner $$corner -D corner=$$corner; \
	    rm -rf $(SETTINGS_OUT)/replay/$$corner; mkdir -p $(SETTINGS_OUT)/replay; \
	    cp -r build/signoff/settings-$$corner.sim.replay/spec/replay/$$corner $(SETTINGS_OUT)/replay/; \
	  done; \
	fi; \
	if echo "$(SETTINGS_STAGES)" | grep -qw dc; then \
	  test -n "$(SETTINGS_DC)" || { echo "settings: SETTINGS_DC names no setting for the dc runs"; exit 1; }; \
	  rm -rf $(SETTINGS_OUT)/dc/reference; mkdir -p $(SETTINGS_OUT)/dc/reference/spice; \
	  for corner in "tt --samples 10" "ss_cold --samples 0" "ff_hot --samples 0"; do \
	    signoff sim -j $(SETTINGS_JOBS) signoff/rotsa.toml dc --corner $$corner; \
	    cp -r build/signoff/rotsa.sim.dc/spec/dc/. $(SETTINGS_OUT)/dc/reference/; \
	  done; \
	  cp build/signoff/rotsa.sim.dc/spice/.spiceinit $(SETTINGS_OUT)/dc/reference/spice/; \
	  PYTHONPATH=python $(PYTHON) -m rotsa.settings dc --reference $(SETTINGS_OUT)/dc/reference \
	    --setting $(SETTINGS_DC) --out $(SETTINGS_OUT)/dc/$(SETTINGS_DC) --jobs $(SETTINGS_JOBS); \
	fi; \
	PYTHONPATH=python $(PYTHON) -m rotsa.settings verdict $(SETTINGS_OUT)

# ----------------------------------------------------------------------------
# Coefficient study, sign-off, main job and tests
# ----------------------------------------------------------------------------

coeffs:
	PYTHONPATH=python $(PYTHON) -m rotsa.coeffs

# Both configurations run even when the first fails, and either failing fails
run: all
	status=0; \
	signoff run signoff/rotsa.toml || status=1; \
	signoff run signoff/core.toml || status=1; \
	exit $$status

main: all
	signoff sim signoff/rotsa.toml main --corner $(CORNER)

# The model's peak SNDR at the three rc_spread values, with its block runs
model: all
	signoff sim signoff/rotsa.toml model --corner $(CORNER)

# Block benches at the crossed corners (make -j5 crossed); not part of CI
CROSSED         := ss_hot ff_cold ff_hot_low_supply ff_rc_high ss_rc_low
CROSSED_BENCHES := stab start core_blocks pd dc

crossed: $(CROSSED_BENCHES:%=build/crossed/%.log)
	@grep -h '^row ' $^

build/crossed/%.log: all
	@mkdir -p $(@D)
	status=0; for corner in $(CROSSED); do \
	  signoff sim crossed/crossed.toml $* --corner $$corner --samples 0 || status=1; \
	done > $@.tmp 2>&1; mv $@.tmp $@; exit $$status

# Summer tail margin of each fixed-seed mismatch sample of the dc bench at
# ss_cold, where the margin is least; not part of CI
MISMATCH_CORNER  ?= ss_cold
MISMATCH_SAMPLES ?= 10
MISMATCH_OUT     := build/mismatch

mismatch: all
	status=0; \
	signoff sim -j 2 signoff/rotsa.toml dc --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	  --out $(MISMATCH_OUT) || status=1; \
	PYTHONPATH=python $(PYTHON) -m rotsa.mismatch $(MISMATCH_OUT)/spec/dc --corner $(MISMATCH_CORNER) \
	  --samples $(MISMATCH_SAMPLES) --min 0.05 || status=1; \
	exit $$status

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

test: run pytest
