# ----------------------------------------------------------------------------
# Makefile   netlists, logic, benches and checks of TherapyBoost
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/therapyboost.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REVIEW     := runs/review.toml
CORNER     ?= tt

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
LOGIC      := build/logic/tb_ctrl.spice
BENCHES    := pulse reg startup trip sink biasstart

.PHONY: all netlists logic check main $(BENCHES) clean

all: netlists logic

# ============================================================================
# Leaf netlists
# ============================================================================
netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@test -s $@

# ============================================================================
# Logic
# ============================================================================
logic: $(LOGIC)

# abc hangs where TMPDIR is long.
$(LOGIC): rtl/tb_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl

# ============================================================================
# Benches, one corner
# ============================================================================
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

main: all
	@signoff sim $(CONFIG) pulse --corner tt | grep -o 'charge_nc=[^,]*'

# ============================================================================
# Sign-off
# ============================================================================
check: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
