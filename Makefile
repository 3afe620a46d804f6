# pohtap: the main job and the tests.
#   make        netlists the leaves, runs the loop bench at tt, plots the lock transient
#   make test   pytest, then signoff run signoff/pohtap.toml, then prints signoff/pending
SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists loop plot test pytest signoff clean
all: netlists loop plot

netlists: $(NETLISTS)

# xschem writes the leaf as a .subckt (top_is_subckt in xschem/xschemrc); wireload.py adds {cwire}.
build/netlist/%.spice: cells/%.sch xschem/xschemrc tools/wireload.py $(wildcard xschem/asap7/*.sym)
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	@rm -f build/xschem/$*.spice
	$(XSCHEM) -o build/xschem $<
	@test -s build/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) tools/wireload.py build/xschem/$*.spice $@

clean:
	rm -rf build

LOOPRUN := build/signoff/pohtap.sim.loop/spec/loop/tt

# The main job: the loop bench at tt (its log shows the band choice, lock and figures), then the plot.
loop: netlists
	signoff sim signoff/pohtap.toml loop --corner tt
	@cat $(LOOPRUN)/command.log

plot:
	$(PYTHON) -m pohtap.plots lock $(LOOPRUN)/loop_trace.npz doc/lock_transient.png

# The tests: pytest, then the project's sign-off, then the open items.
test: netlists
	$(PYTHON) -m pytest -q tests
	@rc=0; signoff run signoff/pohtap.toml || rc=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; \
	cat signoff/pending; exit $$rc
