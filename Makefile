# ------------------------------------------------------------------
# Makefile: netlists, benches, loop run, plots and checks
# ------------------------------------------------------------------

SHELL    := bash
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ref_buf pfd cp loop_filter bias vco prescaler mmd div2_cml out_buf
NETLISTS := $(foreach c,$(CELLS),build/netlist/$(c).spice)
KITS     := $(foreach c,tt ss ff,build/kit/$(c).spice)
CORNER   ?= typical
CONFIG   := signoff/gomlock.toml

export PYTHONPATH := $(CURDIR)/python

.SECONDEXPANSION:

.PHONY: all netlists layout layout-png loop loop-full model logic gain vco prescaler prescaler-alone crossings test check clean

all: netlists

# ---------------------------------------------------------------- netlists

netlists: $(NETLISTS) $(KITS)

# the plain decks under benches/ include build/kit/CORNER.spice, so they run wherever PDK_ROOT points
build/kit/%.spice:
	@mkdir -p $(@D)
	printf '%s\n' '* kit models for corner $*, written by make' \
	  '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $*' \
	  '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' > $@

# xschem comments out the top cell's .subckt and .ends, so they are restored here
build/netlist/%.spice: $$(wildcard cells/$$*/*.sch)
	@mkdir -p $(@D)/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D)/raw cells/$*/$*.sch
	test -s $(@D)/raw/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

clean:
	rm -rf build

# ---------------------------------------------------------------- layout

# the prescaler drawn by its Magic script; the benches of both configurations simulate its extraction
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/prescaler.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/prescaler.gds

# its picture for the datasheet, which needs KLayout's Python module
layout-png: layout
	$(KLAYOUT_PYTHON) doc/prescaler_layout.py build/layout/prescaler.gds doc/prescaler_layout.png

# ---------------------------------------------------------------- benches

SIM = build/signoff/gomlock.sim.$(1)/spec/$(1)

prescaler: netlists layout
	signoff sim $(CONFIG) prescaler --corner $(CORNER)

# the extracted prescaler alone, trimmed at 27 C and held at both temperature ends
prescaler-alone: netlists layout
	signoff sim signoff/prescaler.toml prescaler --corner $(CORNER)

vco: netlists layout
	signoff sim $(CONFIG) vco --corner $(CORNER) --at temp=27
	$(PYTHON) -m gomlock.plots tuning $(call SIM,vco)/$(CORNER)_temp_27.0 doc/vco_tuning_$(CORNER).png --label "$(CORNER) corner, 27 C, schematic"

loop: netlists layout
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m gomlock.plots lock $(call SIM,loop)/$(CORNER) doc/lock_settling_$(CORNER).png --run settling \
	  --label "$(CORNER) corner, behavioural VCO and dividers"
	$(PYTHON) -m gomlock.plots lock $(call SIM,loop)/$(CORNER) doc/lock_transistor_$(CORNER).png --run transistor \
	  --label "$(CORNER) corner, schematic"

# the noise budget writes its plot of phase noise by source at typical, where the jitter rows are judged
model: netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	if [ "$(CORNER)" = typical ]; then cp $(call SIM,model)/$(CORNER)/budget/phase_noise.png doc/phase_noise_typical.png; fi

logic:
	signoff sim $(CONFIG) logic --corner typical

# the model's loop gain at the lock point, which carries the C1 fault
gain: netlists layout
	signoff sim $(CONFIG) gain --corner $(CORNER)

# whole-transistor closed run of 1.5 us at typical, about an hour of one core, kept out of CI
loop-full: netlists layout
	GOMLOCK_LOOP=full signoff sim $(CONFIG) loop --corner typical

# shortest bench of each block at the corner crossings, outside CI; logs in build/crossings
CROSSINGS := slow_cold fast_hot_low slow_fets_low_rc fast_fets_high_rc

crossings: netlists layout
	signoff extract signoff/prescaler.toml prescaler
	for crossing in $(CROSSINGS); do $(PYTHON) -m gomlock.crossings $$crossing || status=1; done; exit $${status:-0}

# ---------------------------------------------------------------- checks

test:
	$(PYTHON) -m pytest -q tests

# The drawn prescaler's configuration and the PLL's start together, each extracting the layout on
# its own, so the short one adds nothing to the wall time. Both run whole, its log is printed
# after the PLL's, and either failing fails the check.
check: netlists layout test
	@echo "---- signoff/pending"
	@cat signoff/pending
	@mkdir -p build
	signoff run signoff/prescaler.toml > build/prescaler_signoff.log 2>&1 & drawn=$$!; \
	  signoff run $(CONFIG); pll=$$?; \
	  wait $$drawn; first=$$?; \
	  echo "---- signoff/prescaler.toml"; cat build/prescaler_signoff.log; \
	  echo "signoff/prescaler.toml exit $$first, $(CONFIG) exit $$pll"; \
	  [ $$first -eq 0 ] && [ $$pll -eq 0 ]
