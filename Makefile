# ----------------------------------------------------------------------------
# Makefile  Build, fit, simulate and sign off the abicheb macro
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON     ?= python3
CURVE      ?= table1
ORDER      ?= 3
SEED       ?= 101
DRAWS      ?= 50
CONFIG     := signoff/abicheb.toml
BUILD      := build
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=$(BUILD)/xschem/%.spice)
SEQUENCER  := $(BUILD)/rtl/abicheb_seq.vvp
LAYOUT     := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE       := ptat_sensor t2_squarer t3_multiplier t4_multiplier

export PDK := ihp-sg13g2

.PHONY: all netlist rtl layout picture flow fit typ plots words responses blocks corners mc mc4 mc-wide modes vref crossings sensor-mc x0-steps model seq test pytest signoff setup clean

all: netlist rtl $(LAYOUT)/tgen_core.spice $(LAYOUT)/tgen_core_merged.spice

# ============================================================================
# Netlists
# ============================================================================

netlist: $(NETLISTS)

# xschem can exit without a netlist when HOME has no .xschem folder.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) $< > $(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }

# ============================================================================
# Drawn core
# ============================================================================

layout: $(LAYOUT)/tgen_core.gds
	signoff run signoff/tgen_core.toml --only drc,lvs
	signoff extract signoff/tgen_core.toml

$(LAYOUT)/tgen_core.spice: $(CORE:%=$(BUILD)/xschem/%.spice) spice/tgen_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# Magic returns 0 after a script error, so the log is checked instead.
$(LAYOUT)/tgen_core.gds: layout/tgen_core.tcl layout/pcells.py $(LAYOUT)/tgen_core.spice
	@rm -f $@ $(LAYOUT)/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tgen_core.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	@grep -E '^(row|tgen_core:)' $(LAYOUT)/magic.log
	@! grep -E '^Error' $(LAYOUT)/magic.log
	@test -s $@

# The macro's benches simulate Magic's extraction with each device's parallel
# fingers merged back into the schematic's device.
$(LAYOUT)/tgen_core_merged.spice: $(LAYOUT)/tgen_core.gds layout/merge_fingers.py
	signoff extract signoff/tgen_core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/tgen_core.spice $(LAYOUT)/tgen_core.spice $@

picture: doc/tgen_core.png

doc/tgen_core.png: $(LAYOUT)/tgen_core.gds layout/picture.py | setup
	$(PYTHON) layout/picture.py $< $@

# ============================================================================
# Sequencer for d_cosim
# ============================================================================

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/abicheb_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ============================================================================
# Sequencer flow
# ============================================================================

flow:
	$(PYTHON) flow/flow.py

# ============================================================================
# Fit and simulation
# ============================================================================

# CURVE names a CSV in tests/fixtures or tests/cases, or gives a path.
# ORDER is 3 for the cubic mode and 4 for the fourth-order mode.
fit:
	$(PYTHON) fit/fit.py $(CURVE) --order $(ORDER)

# The trim runs on the schematic netlists here, and its sign-off bench keeps table1.
# ORDER=4 runs the fourth-order mode.
typ: setup all
	$(PYTHON) benches/trim.py --corner typ --table --curve $(CURVE) --order $(ORDER)

# Datasheet curves from sign-off runs of the macro configuration, each bench
# in its own folder under build/plots. A run at one corner can miss a row
# that the whole sign-off run judges elsewhere (the wake bench also runs its
# range-end rows at typ here), so a miss only warns, and plots.py fails if a
# waveform it draws is missing.
plots: setup all $(LAYOUT)/tgen_core.gds doc/tgen_core.png
	signoff sim $(CONFIG) trim --corner typ,slow,fast --samples 0 --out $(BUILD)/plots/trim \
	    || echo "plots: the trim runs missed a row, see $(BUILD)/plots/trim"
	signoff sim $(CONFIG) wake --corner typ --samples 0 --out $(BUILD)/plots/wake \
	    || echo "plots: the wake runs missed a row, see $(BUILD)/plots/wake"
	signoff sim $(CONFIG) noise --corner typ --samples 0 --out $(BUILD)/plots/noise \
	    || echo "plots: the noise run missed a row, see $(BUILD)/plots/noise"
	$(PYTHON) doc/plots.py

# ORDER=4 writes the fourth-order mode's files
WORDS_FILE    := fit/words_typical$(if $(filter 4,$(ORDER)),4).txt
RESPONSE_FILE := fit/response_typ$(if $(filter 4,$(ORDER)),4).csv

words: all
	$(PYTHON) benches/trim.py --corner typ --order $(ORDER) --write-words $(WORDS_FILE)

responses: all
	$(PYTHON) benches/trim.py --corner typ --order $(ORDER) --write-response $(RESPONSE_FILE)

# Block benches use the kit's models directly, at typical.
blocks: netlist
	@mkdir -p $(BUILD)/blocks
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/blocks/
	@for deck in terms summer_dc sh_step level_shift; do \
	    (cd benches && SPICE_USERINIT_DIR=$(abspath $(BUILD)/blocks) ngspice -b $$deck.sp) \
	        > $(BUILD)/blocks/$$deck.log 2>&1 || { echo "$$deck failed"; exit 1; }; \
	    echo "== $$deck"; grep -E '^[a-z_0-9]+ += ' $(BUILD)/blocks/$$deck.log; \
	done

corners: all
	for corner in typ slow fast; do \
	    for bench in trim wake droop pm_sum pm_buf loops startup trim4 pm_sum4; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

mc: all
	signoff sim $(CONFIG) trim --corner typ --samples 10

# The fourth-order mode's ten fixed seeds, with their row, outside CI
MISMATCH := benches/mismatch.toml

mc4: all
	signoff sim $(MISMATCH) trim4 --corner typ --samples 10 --out $(BUILD)/mc4

# Both modes over DRAWS mismatch draws other than the fixed seeds, outside CI.
# make modes then records every draw, failures and time-outs too.
mc-wide: all
	signoff sim $(MISMATCH) trim trim4 --corner typ --samples $(DRAWS) --seed $(SEED) --out $(BUILD)/mc_wide \
	    || echo "mc-wide: some draws missed a row or failed, see $(BUILD)/mc_wide"

# Datasheet tables of both modes from the last sign-off run and make mc-wide
modes:
	$(PYTHON) doc/mode_tables.py $(BUILD)/signoff/abicheb $(BUILD)/mc4 doc/modes.rst --draws $(BUILD)/mc_wide --seed $(SEED)

# Block benches at the crossings of the corners, failures recorded and not fatal.
# The level shifter also runs at its own weakest case, slow_cold_high.
CROSSINGS        := slow_hot fast_cold slow_bcs fast_wcs
CROSSING_BENCHES := terms startup summer_dc sh_step level_shift
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=%@$(corner))) level_shift@slow_cold_high

crossings: all
	@mkdir -p $(BUILD)/crossings
	@for run in $(CROSSING_RUNS); do \
	    bench=$${run%@*}; corner=$${run#*@}; \
	    signoff sim benches/blocks.toml $$bench --corner $$corner --samples 0 \
	        > $(BUILD)/crossings/$${bench}_$$corner.log 2>&1 || echo "$$bench at $$corner: failed"; \
	    grep -hE '^ *[a-z_0-9]+ += ' $(BUILD)/signoff/blocks.sim.$$bench/spec/$$bench/$$corner/run.log \
	        > $(BUILD)/crossings/$${bench}_$$corner.figures 2>/dev/null; \
	    grep -E "^$$bench $$corner:" $(BUILD)/crossings/$${bench}_$$corner.log; \
	done

# Zero of x over 30 mismatch samples of the core alone, X0 at code 32
sensor-mc: all
	signoff sim benches/blocks.toml terms --corner typ --samples 30

# Steps of the X0 DAC, nominal and over 10 mismatch samples of the core alone
x0-steps: all
	signoff sim benches/blocks.toml x0_steps --corner typ --at temp=22.5 --samples 0 --out $(BUILD)/x0_steps/nominal
	signoff sim benches/blocks.toml x0_steps --corner typ --at temp=22.5 --samples 10 --out $(BUILD)/x0_steps/mismatch

# Trim at both ends of the host reference's tolerance, each corner in its own folder
vref: all
	@for vref in 1.188 1.212; do \
	    for corner in typ slow fast; do \
	        echo "== trim at VREF $$vref V, $$corner"; \
	        $(PYTHON) benches/trim.py --corner $$corner --vref $$vref || echo "trim at VREF $$vref V, $$corner: failed"; \
	    done; \
	done

# ============================================================================
# Model
# ============================================================================

# Parameters from the block runs at typical, then both simulators' builds
model: all
	$(PYTHON) benches/model.py --corner typ --folder $(BUILD)/model

# ============================================================================
# Sequencer bench
# ============================================================================

seq:
	$(PYTHON) benches/seq.py --folder $(BUILD)/seq

# ============================================================================
# Tests
# ============================================================================

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q fit/tests benches/tests layout/tests doc/tests

# The drawn core's configuration judges the GDS that make draws.
signoff: all $(LAYOUT)/tgen_core.gds
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

clean:
	rm -rf $(BUILD)
