PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bandgap startup vtoi trigen pwmcomp
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists symbols schematics sim check test signoff steps-full clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top schematic with its .subckt lines commented out
build/%.spice: circuit/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

schematics:
	cd circuit/generators && python3 vtoi.py ../vtoi.sch && python3 trigen.py ../trigen.sch && python3 pwmcomp.py ../pwmcomp.sch

symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o /tmp --command 'xschem make_symbol' circuit/$$cell.sch; done

clean:
	rm -rf build

test:
	python3 -m pytest -q

sim: netlists
	signoff sim signoff/ricflat.toml top --corner tt --at temp=27

signoff: netlists
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; signoff run $$config; done

check: test signoff

# every code by transient at typical, outside ci; the result is kept in doc/trim_steps.md
steps-full: netlists
	RICFLAT_STEPS=full signoff sim signoff/ricflat.toml steps --corner tt --samples 0 --out build/signoff/steps-full
