SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bgr pfd cpf vco div obuf
CORNER ?= tt
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all setup netlist test pytest signoff main lint synth logic $(BENCHES)

all: netlist

# SET-UP ON A FRESH MACHINE
setup: $(VENV)/.done

$(VENV)/.done:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make python3-venv python3-pip >/dev/null
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest
	touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*_*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# ONE BENCH AT ONE CORNER
BENCHES := vco pump loop op bgr pfd pfd_slip cpf div obuf

$(BENCHES): netlist
	signoff sim signoff/subfracsyn.toml $@ --corner $(CORNER)

# THE LOOP AT TYPICAL ON THE DEFAULT WORD
main: netlist
	signoff sim signoff/subfracsyn.toml loop --corner tt

# LOGIC
RTL := $(addprefix rtl/,sfs_sync.sv sfs_rst_sync.sv sfs_handshake.sv sfs_regs.sv sfs_icp.sv sfs_lockdet.sv \
	sfs_count.sv sfs_watchdog.sv sfs_seq.sv sfs_mash.sv sfs_ctrl.sv)

lint:
	verilator --lint-only -Wall --top-module sfs_ctrl $(RTL)

# Yosys does not expand $$PDK_ROOT inside a script, so a filled copy runs from build/.
synth:
	@mkdir -p build
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|g' rtl/synth.ys > build/sfs_ctrl_synth.ys
	yosys -q -l build/sfs_ctrl_synth.log -s build/sfs_ctrl_synth.ys

logic:
	python3 benches/logic_bench.py --dir build/logic

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlist lint synth pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

# LOOP TARGETS
# loop-behav closes the reference loop on behavioural blocks and needs no PDK.
.PHONY: loop-behav loop-dead-pump pump-breakdown
loop-behav:
	python3 benches/loop_bench.py --behavioural --dir build/loop_behav

# The loop bench at tt on a copy of HEAD with a dead integral pump must miss lock.
loop-dead-pump:
	bash tests/faults/run_dead_pump.sh build/dead_pump

# Static phase error at tt with mismatch in one group of devices at a time.
pump-breakdown: netlist
	python3 scripts/pump_breakdown.py --groups none,pfd,drivers,pump --samples 3

# START-UP
# The startup deck at CORNER, from a supply ramp.
.PHONY: startup
startup: netlist
	signoff sim signoff/subfracsyn.toml startup --corner $(CORNER) --out build/startup/$(CORNER) -j 1

# CROSSINGS
# Each block's unit bench and the startup deck once at the crossings of the
# specification's ranges, one run at a time, outside CI. signoff sets passives only
# by corner, so the target writes a copy of the configuration with four more corners
# into build/crossings.
CROSSING_BENCHES := bgr pfd cpf div obuf vco startup
CROSSING_CORNERS := ss_cold ff_hot_low tt_wcs tt_bcs
CROSSING_CONFIG := build/crossings/subfracsyn.toml

.PHONY: crossings
$(CROSSING_CONFIG): signoff/subfracsyn.toml signoff/subfracsyn.limits.toml
	@mkdir -p $(@D)
	cp signoff/subfracsyn.toml $@
	printf '\n# CROSSINGS\n' >> $@
	printf '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 3.135\ntemp = -40\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\nparams = { vddd = 1.14 }\n\n' >> $@
	printf '[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\nvdd = 3.135\ntemp = 125\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\nparams = { vddd = 1.14 }\n\n' >> $@
	printf '[[corner]]\nname = "tt_wcs"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nres = "wcs"\ncap = "wcs"\nparams = { vddd = 1.2 }\n\n' >> $@
	printf '[[corner]]\nname = "tt_bcs"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nres = "bcs"\ncap = "bcs"\nparams = { vddd = 1.2 }\n' >> $@

# A run that stops is listed and the others go on, and the target fails at the end.
crossings: netlist $(CROSSING_CONFIG)
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "crossing $$bench $$corner"; \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --out build/crossings/$$bench-$$corner -j 1 \
	    > build/crossings/$$bench-$$corner.log 2>&1 || failed="$$failed $$bench-$$corner"; \
	  tail -n 3 build/crossings/$$bench-$$corner.log; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossing runs that failed:$$failed"; exit 1; fi
