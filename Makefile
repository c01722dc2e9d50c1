SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bgr pfd cpf vco div obuf
CORNER ?= tt
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist test pytest signoff vco pump loop

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# ONE BENCH AT ONE CORNER
vco pump loop: netlist
	signoff sim signoff/subfracsyn.toml $@ --corner $(CORNER)

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlist pytest signoff
	@echo "signoff/pending:"; cat signoff/pending
