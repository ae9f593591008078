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
COMMA      := ,

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
LOGIC      := build/logic/tb_ctrl.spice
COSIM      := build/logic/tb_ctrl_cosim.vvp
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN      := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT     := $(DRAWN:%=build/layout/%.gds)
EXTRACTED  := $(DRAWN:%=build/extracted/%_merged.spice)
BENCHES    := pulse reg startup trip sink biasstart discharge
RUNS       := r1 r2 r3 r4 r6 r7 r8 r9
CROSSINGS  := ss_hot$(COMMA)ff_cold$(COMMA)ff_low$(COMMA)ss_passive$(COMMA)ff_passive

.PHONY: all netlists logic layout extracted png plots test check main views junctions crossings pulse100 schematic train clamp $(BENCHES) $(RUNS) clean

all: netlists logic layout extracted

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
logic: $(LOGIC) $(COSIM)

# abc hangs where TMPDIR is long.
$(LOGIC): rtl/tb_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_ctrl.tcl

# The Verilog view is written with the SPICE view.
build/logic/tb_ctrl.v: $(LOGIC)

# Gate netlist for d_cosim, 0.3 ns a register
$(COSIM): build/logic/tb_ctrl.v benches/tb_ctrl_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -s tb_ctrl_cosim -o $@ \
	    benches/tb_ctrl_cosim.sv build/logic/tb_ctrl.v \
	    $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# ============================================================================
# Layouts of the drawn blocks
# ============================================================================
layout: $(LAYOUT)

# Magic exits 0 after a Tcl error, so the old GDS goes first and the new one
# is tested.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1
	@test -s $@

# Magic's flat extraction, with its parallel fingers merged for simulation.
# Each drawn block has a configuration of its own named after it.
extracted: $(EXTRACTED)

build/extracted/%_merged.spice: build/layout/%.gds signoff/%.toml $(NETLISTS) $(wildcard spice/*.spice) scripts/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

png: doc/tb_pump_core_layout.png doc/blocks_layout.png

# Datasheet curves from the run folders of the last make check
plots:
	tclsh scripts/plot_curves.tcl build/signoff/therapyboost/spec

doc/tb_pump_core_layout.png: build/layout/tb_pump_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py

doc/blocks_layout.png: $(LAYOUT) scripts/blocks_png.py
	$(PYTHON_EXE) scripts/blocks_png.py

# ============================================================================
# Benches, one corner
# ============================================================================
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# One nominal pulse at tt, with the controller simulated as logic
main: all
	@signoff sim $(CONFIG) pulse --corner tt --samples 0 --out build/main \
	    | grep -o 'charge_nc=[^,]*'

# ============================================================================
# Design-review runs
# ============================================================================
# Each run appends the figure lines of every ngspice log to doc/runs/.
# record: NAME, step, configuration and bench, corners, extra arguments
define record
	@echo "== signoff sim $(3) --corner $(4) $(5)" >> doc/runs/$(1).txt
	@signoff sim $(3) --corner $(4) $(5) --out build/runs/$(1)-$(2) 2>&1 \
	    | cut -c1-240 | tee -a doc/runs/$(1).txt
	@for log in build/runs/$(1)-$(2)/spec/*/*/run.log; do \
	    where=$$(basename $$(dirname $$log)); \
	    grep -E '^[a-z_0-9]+ = [-+0-9.e]+$$' $$log | sed "s/^/$$where  /"; \
	done | tee -a doc/runs/$(1).txt
endef

define start
	@mkdir -p doc/runs
	@echo "Generated by make $(1): figures printed by signoff sim, whose last line names the netlists." > doc/runs/$(1).txt
endef

r1: all
	$(call start,r1)
	$(call record,r1,sink,$(CONFIG) sink,tt$(COMMA)ss$(COMMA)ff,--samples 0)

r2: all
	$(call start,r2)
	$(call record,r2,idle,$(CONFIG) reg,tt$(COMMA)ss$(COMMA)ff,--at iload=0)
	$(call record,r2,load,$(CONFIG) reg,tt$(COMMA)ss$(COMMA)ff,--at iload=1e-4)
	$(call record,r2,startup,$(CONFIG) startup,tt$(COMMA)ss$(COMMA)ff)

r3: all
	$(call start,r3)
	$(call record,r3,step,runs/front.toml front_step,ss$(COMMA)ff)

r4: all
	$(call start,r4)
	$(call record,r4,enable,$(REVIEW) reenable,tt$(COMMA)ss$(COMMA)ff,--at iload=0$(COMMA)1e-4)
	$(call record,r4,bias,$(CONFIG) biasstart,ss$(COMMA)ff)

r6: all
	$(call start,r6)
	@{ /usr/bin/time -f 'elapsed %e s, user %U s' \
	    signoff sim $(CONFIG) reg --corner ss --at iload=0 --out build/runs/r6; } 2>&1 | tee -a doc/runs/r6.txt

r7: all
	$(call start,r7)
	$(call record,r7,with_en,$(CONFIG) pulse,ss$(COMMA)ff,--at stim_at=0.3u)
	$(call record,r7,before_en,$(CONFIG) pulse,ss$(COMMA)ff,--at en_at=8.3u --at stim_at=0.3u)
	$(call record,r7,after_ready,$(CONFIG) pulse,ss$(COMMA)ff)

r8: all
	$(call start,r8)
	$(call record,r8,pulse,$(CONFIG) pulse,ss$(COMMA)ff)

r9: all
	$(call start,r9)
	$(call record,r9,burst,runs/pump.toml pump_burst,tt$(COMMA)ff)

# ============================================================================
# Controller views side by side
# ============================================================================
# The pulse at tt with tb_ctrl's kit cells at transistor level and with its
# gate netlist simulated as logic. The charge and ready_us lines compare.
views: all
	$(call start,views)
	$(call record,views,gates,$(REVIEW) pulse_gates,tt)
	$(call record,views,logic,$(REVIEW) pulse_logic,tt)

# ============================================================================
# Start-up junction currents
# ============================================================================
junctions: all
	$(call start,junctions)
	$(call record,junctions,startup,$(REVIEW) startup_junctions,tt$(COMMA)ss$(COMMA)ff)

# ============================================================================
# Whole-macro rows on the schematic core
# ============================================================================
# CI judges these rows on the drawn core. This run keeps the schematic
# figures beside them.
schematic: all
	$(call start,schematic)
	$(call record,schematic,pulse,$(CONFIG) pulse,tt$(COMMA)ss$(COMMA)ff,--schematic)
	$(call record,schematic,reg,$(CONFIG) reg,tt$(COMMA)ss$(COMMA)ff,--schematic)
	$(call record,schematic,startup,$(CONFIG) startup,tt$(COMMA)ss$(COMMA)ff,--schematic)

# ============================================================================
# Charge over 100 mismatch samples
# ============================================================================
# The main_typical line gives mean - 3 sigma and mean + 3 sigma, the pulse
# line the least and greatest charge and the sigma.
pulse100: all
	$(call start,pulse100)
	$(call record,pulse100,tt,$(CONFIG) pulse,tt,--samples 100)

# ============================================================================
# Corner crossings
# ============================================================================
# Each block's shortest bench, nominal (no mismatch), on the schematic.
crossings: all
	$(call start,crossings)
	$(call record,crossings,pump_core,runs/crossings.toml pump_core,$(CROSSINGS),--samples 0)
	$(call record,crossings,sink,runs/crossings.toml sink,$(CROSSINGS),--samples 0)
	$(call record,crossings,sink_devices,runs/crossings.toml sink_devices,$(CROSSINGS),--samples 0 --schematic)
	$(call record,crossings,trip,runs/crossings.toml trip,$(CROSSINGS),--samples 0)
	$(call record,crossings,biasstart,runs/crossings.toml biasstart,$(CROSSINGS),--samples 0)
	$(call record,crossings,ctrl_gate,runs/crossings.toml ctrl_gate,$(CROSSINGS),--samples 0)
	$(call record,crossings,discharge,runs/crossings.toml discharge,$(CROSSINGS),--at voc=0$(COMMA)1 --samples 0)

# ============================================================================
# Pump current against the rail
# ============================================================================
# The drawn core (extracted) into a clamp from 3.0 to 6.0 V at each corner.
CLAMP_V := 3.0$(COMMA)3.5$(COMMA)4.0$(COMMA)4.5$(COMMA)5.0$(COMMA)5.5$(COMMA)6.0

clamp: all
	$(call start,clamp)
	$(call record,clamp,sweep,runs/pump_drawn.toml pump_clamp,tt$(COMMA)ss$(COMMA)ff,--at vclamp=$(CLAMP_V))
	tclsh scripts/plot_clamp.tcl build/runs/clamp-sweep/spec/pump_clamp

# ============================================================================
# 300 Hz pulse train on the model
# ============================================================================
# The model bench at tt runs the train with the parameters of that corner's
# block runs and leaves the rail's samples in its run folder.
TRAIN_RUN  := build/train/spec/model/tt
TRAIN_KEYS := voc_v|rout_ohm|pump_limit_ma|pump_cap_pf|pump_rest_v|rail_pf|rail_idle_ua|trip_rise_v|trip_fall_v|cmp_delay_ns|bias_delay_us|divider_mohm|divider_ratio

train: all
	@mkdir -p doc/runs
	@echo "Generated by make train from signoff sim $(CONFIG) model --corner tt (run in build/train): model figures of the 300 Hz train, with the model's parameters from transistor block runs at tt (pump core extracted, other blocks schematic) listed under parameters." > doc/runs/train.txt
	@echo "== signoff sim $(CONFIG) model --corner tt" >> doc/runs/train.txt
	@signoff sim $(CONFIG) model --corner tt --out build/train 2>&1 | cut -c1-240 | tee -a doc/runs/train.txt
	@echo "== parameters" >> doc/runs/train.txt
	@grep -E '^($(TRAIN_KEYS)) = ' $(TRAIN_RUN)/command.log | sed 's/^/tt  /' | tee -a doc/runs/train.txt
	@echo "== train" >> doc/runs/train.txt
	@grep -E '^train_[a-z_0-9]+ = ' $(TRAIN_RUN)/model_train.log | sed 's/^/tt  /' | tee -a doc/runs/train.txt
	gnuplot -e "run='$(TRAIN_RUN)'; out='doc/train.png'" model/train.gp

# ============================================================================
# Tests of the project's own scripts
# ============================================================================
test:
	@bash tests/merge_fingers.sh

# ============================================================================
# Sign-off
# ============================================================================
check: all test
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
