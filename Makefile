SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bgr pfd cpf vco div obuf
CORNER ?= tt
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: all setup netlist test pytest signoff vco pump loop main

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
