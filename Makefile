PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bandgap startup vtoi trigen pwmcomp pwmlatch
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists views symbols sim check test signoff steps-full mismatch crossings supply delay-term clean model-test model-parameters model-records plots

all: netlists

netlists: $(NETLISTS)

# xschem writes the top schematic with its .subckt lines commented out
build/%.spice: circuit/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# make_symbol into build/, which the sign-off compares with the committed symbols; make_symbol saves the schematic
# again in its own order, so it works on a copy
views:
	@mkdir -p build/symbols $(HOME)/.xschem
	for cell in $(CELLS); do rm -f build/symbols/$$cell.sym && cp circuit/$$cell.sch build/symbols/ && \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/symbols --command 'xschem make_symbol' build/symbols/$$cell.sch; done

symbols: views
	for cell in $(CELLS); do cp build/symbols/$$cell.sym circuit/; done

clean:
	rm -rf build

test:
	python3 -m pytest -q

sim: netlists
	signoff sim signoff/ricflat.toml top --corner tt --at temp=27

signoff: netlists views layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; signoff run $$config; done

check: test model-test rules signoff

# every code by transient at a corner (typical unless CORNER is given, at the corner's own supply and temperature
# unless AT is given, e.g. AT="--at vdd=1.2 --at temp=27"), outside ci; the results are kept in doc/trim_steps.md
CORNER ?= tt
AT ?=

steps-full: netlists layout
	RICFLAT_STEPS=full signoff sim signoff/ricflat.toml steps --corner $(CORNER) $(AT) --samples 0 \
		--out build/signoff/steps-full-$(CORNER)

# the delay term of the trim procedure against the worst trimmed error at 27 c and 1.2 v over the three process
# corners, from 'make steps-full' at each of them with AT="--at vdd=1.2 --at temp=27", outside ci
delay-term:
	python3 -m ricflat.delay_term build/signoff/steps-full-tt build/signoff/steps-full-slow build/signoff/steps-full-fast

.PHONY: layout layout-picture rules bounce-corners logic-test logic-flow

# the trigen layout from the kit's pcells, with every device, size and net read from the schematic's netlist
build/layout/trigen.gds: layout/trigen.py build/trigen.spice
	@mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/trigen.py build/trigen.spice $@

# Magic's extraction, with the units of each matched group as one instance for the whole-circuit benches
build/layout/trigen_combined.spice: build/layout/trigen.gds layout/combine.py
	signoff extract signoff/trigen.toml trigen
	python3 layout/combine.py build/extracted/trigen.spice $@

layout: build/layout/trigen.gds build/layout/trigen_combined.spice

layout-picture: build/layout/trigen.gds
	$${PYTHON_EXE:-python3} layout/picture.py $< doc/trigen_layout.png

# latch-up tie distance and wide-metal spacing, measured by the project's own script
rules: build/layout/trigen.gds
	$${PYTHON_EXE:-python3} layout/rules.py $<

# untrimmed frequency over 30 fixed-seed samples at typical, outside ci; the result is kept in doc/mismatch.md
mismatch: netlists layout
	signoff sim signoff/ricflat.toml carrier --corner tt --samples 30 --at temp=27 --out build/signoff/mismatch
	python3 -m ricflat.spread build/signoff/mismatch/spec/values.csv untrimmed_frequency_mismatch

# each block's shortest bench and the carrier at the crossing corners, outside ci; writes doc/crossings.md
crossings: netlists layout
	PYTHONPATH=. python3 benches/crossings.py

# the carrier at both supply ends and 1.2 v at every corner and temperature, with six samples at the two worst
# supply crossings, outside ci; writes the supply tables of doc/crossings.md
supply: netlists layout
	PYTHONPATH=. python3 benches/supply.py --write

# the carrier model's self-checking testbench in icarus, on parameters that the model bench wrote at tt and 27 c
MODEL_PARAMETERS := tests/cases/model/parameters_tt_27.txt

model-test:
	@mkdir -p build/model
	iverilog -g2012 -I model -s tb_ricflat -o build/model/tb_ricflat.vvp model/ricflat.sv model/tb_ricflat.sv
	vvp -n build/model/tb_ricflat.vvp +ricflat_parameters=$(MODEL_PARAMETERS)

# model parameters at every corner from -40 to 125 c in 5 c steps, and at the trim point, outside ci
MODEL_TEMPS := $(shell seq -s, -40 5 125),27
MODEL_RUNS := build/signoff/model-records

# signoff sim exits non-zero because the model rows get no figure in this mode; records.py refuses any point whose
# parameter file is missing
model-parameters: netlists layout
	-RICFLAT_MODEL=parameters signoff sim signoff/ricflat.toml model --corner tt,slow,fast --at temp=$(MODEL_TEMPS) \
		--out $(MODEL_RUNS)/corners
	-RICFLAT_MODEL=parameters signoff sim signoff/ricflat.toml model --corner slow,fast --at vdd=1.2 --at temp=27 \
		--out $(MODEL_RUNS)/reading

# duty against vctrl, trimmed frequency against temperature and the trim yield on the model, outside ci; the results
# are kept in doc/model_records.md and its tables; 0.507% is the untrimmed sigma of make mismatch
model-records: model-parameters
	python3 -m ricflat.records $(MODEL_RUNS) doc --sigma-pct 0.507 --seed 1 \
		--source "make model-records of $$(date -u +%F) on commit $$(git rev-parse --short HEAD)"

# datasheet plots, outside ci, from the model records, the 32-code record and the last sign-off run of ricflat.toml
plots: layout-picture
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py build/signoff/ricflat

# the ground-bounce bench with latch low at every corner, outside ci, where it runs at typical only
bounce-corners: netlists layout
	signoff sim signoff/ricflat.toml bounce_continuous --corner tt,slow,fast --samples 0 --out build/signoff/bounce-corners

# the spread logic's testbench in Icarus, and its OpenROAD flow (about a minute on 3 cores, leaves build/logic/spread.v)
logic-test:
	logic/test.sh
	tail -n 1 build/logic/tb_spread.log | grep -qx PASS

logic-flow:
	logic/flow.sh
