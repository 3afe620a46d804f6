# pohtap: the main job and the tests.
#   make        netlists the leaves, runs the model bench at tt (block fits, then the fitted model's cold
#               start with the logic through d_cosim) and draws its lock transient: minutes
#   make loop   the whole transistor loop at tt (the loop bench: about half an hour) and its lock plot
#   make crossings  the leaf benches at the crossings of the ranges (doc/crossings.md), outside make test
#   make test   the logic's reset test, pytest, then signoff run signoff/pohtap.toml, then signoff/pending
SHELL := /bin/bash
# The project's own Python (numpy, scipy, matplotlib, pytest) in a venv under build/, made by the first
# target that needs it; every command below, signoff's benches included, finds it first on PATH.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists model loop tuning test clean venv
all: netlists model

venv: $(VENV)/ready
$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	@touch $@

netlists: $(NETLISTS)

# xschem writes the leaf as a .subckt (top_is_subckt in xschem/xschemrc); wireload.py adds {cwire}.
build/netlist/%.spice: cells/%.sch xschem/xschemrc tools/wireload.py $(wildcard xschem/asap7/*.sym) | $(VENV)/ready
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	@rm -f build/xschem/$*.spice
	$(XSCHEM) -o build/xschem $<
	@test -s build/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) tools/wireload.py build/xschem/$*.spice $@

clean:
	rm -rf build

LOOPRUN := build/signoff/pohtap.sim.loop/spec/loop/tt
MODELRUN := build/signoff/pohtap.sim.model/spec/model/tt_fin_2500000000.0

# signoff sim prints a bench's output when it ends: follow LOG's new lines while the command runs.
define follow
	@rm -f $(2); ( $(1) ) & pid=$$!; seen=0; \
	while kill -0 $$pid 2>/dev/null; do sleep 10; \
	  if [ -f $(2) ]; then n=$$(wc -l < $(2)); \
	    if [ $$n -gt $$seen ]; then tail -n +$$((seen + 1)) $(2) | head -n $$((n - seen)); seen=$$n; fi; fi; \
	done; wait $$pid
endef

# The main job: the model bench at tt (the 2.5 GHz run's progress as it runs), then the cold start's plot.
model: netlists
	$(call follow,signoff sim signoff/pohtap.toml model --corner tt,$(MODELRUN)/command.log)
	$(PYTHON) -m pohtap.plots cold $(MODELRUN)/model_trace.npz doc/cold_start.png

# The transistor loop at tt (its log shows the band choice, the progress of each run, lock and figures).
loop: netlists
	$(call follow,signoff sim signoff/pohtap.toml loop --corner tt,$(LOOPRUN)/command.log)
	$(PYTHON) -m pohtap.plots lock $(LOOPRUN)/loop_trace.npz doc/lock_transient.png

# The line's tuning plot (doc/tuning.png), outside `make test`: the delay-line bench in its tuning mode
# (`python3 -m pohtap.delay_line --tuning`: three inner points in every band besides its two ends, so five a
# band) at tt and ss_cold, one corner after the other (each bench runs two ngspice at a time), each run in
# build/tuning/CORNER; then pohtap/plots.py draws both from their tuning.csv, naming each panel's run
# (corner, tree, date). build/tuning/pohtap.toml is signoff/pohtap.toml and the mode's bench entry.
TUNING_CORNERS := tt ss_cold
TUNING_CSV = $(foreach c,$(TUNING_CORNERS),build/tuning/$(c)/spec/delay_line_tuning/$(c)/tuning.csv)
tuning: netlists
	@mkdir -p build/tuning
	@printf '%s\n' 'include = "signoff/pohtap.toml"' '[[bench]]' 'name = "delay_line_tuning"' \
	  'command = "python3 -m pohtap.delay_line --tuning"' \
	  'cell = ["rx", "pfd", "cp", "bias", "vcdl_stage", "tapbuf", "sel8", "seldec", "dtc", "arb", "tapff", "obuf", "div8"]' \
	  'minutes = 100' > build/tuning/pohtap.toml
	@for c in $(TUNING_CORNERS); do \
	  signoff sim build/tuning/pohtap.toml delay_line_tuning --corner $$c -j 1 --out build/tuning/$$c || exit 1; \
	  test -s build/tuning/$$c/spec/delay_line_tuning/$$c/tuning.csv || { echo "no tuning.csv at $$c"; exit 1; }; \
	done
	$(PYTHON) -m pohtap.plots tuning $(TUNING_CSV) doc/tuning.png

# The tests: the logic's lint and reset test, pytest, then the project's sign-off, then the open items.
# signoff runs eight benches at a time (each bench runs up to two ngspice threads: the delay-line bench its
# points, the loop bench its whole deck beside the DLL's step run and the model's fit, the model bench its
# fits), and each planted fault's run gets four. Eight at a time finish the run soonest on eight cores; the
# loop bench's own time (G5) is read from a run of that bench alone, since here it shares the cores.
test: netlists
	$(MAKE) --no-print-directory rtl-lint rtl-reset
	$(PYTHON) -m pytest -q tests
	@rc=0; signoff run -j 8 signoff/pohtap.toml || rc=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; \
	cat signoff/pending; exit $$rc

# The logic (rtl/): lint and the reset test. rtl-lint fails on any warning of slang (-Weverything),
# yosys or verilator -Wall; the one line let through is ABC's note that the network it is given has
# no flops (yosys hands ABC the combinational part only), which every synthesis prints.
RTL := $(sort $(wildcard rtl/*.sv))
.PHONY: rtl-lint rtl-reset

rtl-lint: $(RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL) --top pohtap_ctrl -Weverything; hierarchy -check -top pohtap_ctrl; synth -top pohtap_ctrl'
	@grep -qx 'Build succeeded: 0 errors, 0 warnings' build/rtl/yosys.log || { echo "rtl-lint: slang did not read rtl/ clean (build/rtl/yosys.log)"; exit 1; }
	@if grep -i 'warning' build/rtl/yosys.log | grep -vx -e 'Build succeeded: 0 errors, 0 warnings' \
	  -e 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'; then \
	  echo "rtl-lint: warnings above (build/rtl/yosys.log)"; exit 1; fi
	verilator --lint-only -Wall --top-module pohtap_ctrl $(RTL)
	verilator --lint-only -Wall --top-module pohtap_ctrl_cosim32 $(RTL)
	@echo "rtl-lint: slang, yosys synth and verilator -Wall read rtl/ without a warning"

# Reset test: Icarus; any X or Z on an output after reset exits non-zero.
rtl-reset: $(RTL) tests/rtl/tb_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tb_reset -s tb_reset tests/rtl/tb_reset.sv $(RTL)
	vvp -n build/rtl/tb_reset

# The rotator bench (pohtap/rotator.py), outside `make test`: it is not in signoff/pohtap.toml yet, since its
# four corners (about 43 minutes wall each, four at a time on this machine, doc/failures.md) would take CI's run
# past its time. `make rotator` writes build/rotator/pohtap.toml (signoff/pohtap.toml and the bench's entry) and
# runs the bench at CORNER (tt unless given), its run in build/rotator/CORNER. (The taps bench is in
# signoff/pohtap.toml: `signoff sim signoff/pohtap.toml taps --corner C -j 1` runs it alone.)
CORNER ?= tt
OUTSIDE := rotator
.PHONY: $(OUTSIDE)
$(OUTSIDE): netlists
	@mkdir -p build/$@
	@printf '%s\n' 'include = "signoff/pohtap.toml"' '[[bench]]' 'name = "$@"' \
	  'command = "python3 -m pohtap.$@"' \
	  'cell = ["rx", "pfd", "cp", "bias", "vcdl_stage", "tapbuf", "sel8", "seldec", "dtc", "arb", "tapff", "obuf", "div8"]' \
	  'minutes = 150' > build/$@/pohtap.toml
	signoff sim build/$@/pohtap.toml $@ --corner $(CORNER) -j 1 --out build/$@/$(CORNER)

# The rotator bench to its trim only (pohtap/rotator.py --trim-only): the lock point, the trim search and,
# in place of the 256-position sweep, one run of codes 0 and 31 of each phase for the calibration residue;
# its run in build/rotator-trim/CORNER. The bench is named rotator_trim, so that no row (rotator_inl, rotator_dnl)
# waits for figures that it does not print.
.PHONY: rotator-trim
rotator-trim: netlists
	@mkdir -p build/$@
	@printf '%s\n' 'include = "signoff/pohtap.toml"' '[[bench]]' 'name = "rotator_trim"' \
	  'command = "python3 -m pohtap.rotator --trim-only"' \
	  'cell = ["rx", "pfd", "cp", "bias", "vcdl_stage", "tapbuf", "sel8", "seldec", "dtc", "arb", "tapff", "obuf", "div8"]' \
	  'minutes = 100' > build/$@/pohtap.toml
	signoff sim build/$@/pohtap.toml rotator_trim --corner $(CORNER) -j 1 --out build/$@/$(CORNER)

# Crossings (doc/crossings.md), outside `make test`: the leaf benches once at each combination of the
# specification's ranges that the locked corners do not hold, and at the locked corners nearest them.
# signoff sim takes no vdd in --at (it asks for a schematic) and refuses a parameter that the deck's own text
# never names (pfdcp, cp and bias use rscale only inside their cells), so each crossing is a corner of a
# configuration that includes signoff/pohtap.toml, written here into build/crossings. Two runs at a time, each
# in its own folder (build/crossings/BENCH.CORNER, its output in BENCH.CORNER.log); a run that fails fails the
# target, and its name is printed.
CROSS_BENCHES := tapbuf vcdl_stage obuf rx div8 arb tapff bias bias_load pfd cp pfdcp vcdl sel8 dtc
CROSS_CORNERS := ss_cold ff_lowv_hot ss_rc_low ff_rc_high ss ff
.PHONY: crossings
crossings: netlists
	@mkdir -p build/crossings
	@printf '%s\n' 'include = "signoff/pohtap.toml"' \
	  '[[corner]]' 'name = "ff_lowv_hot"' 'process = "ff"' 'vdd = 0.665' 'temp = 125' \
	  'params = {fin = 2.5e9, rscale = 0.85, cscale = 0.85, cwire = 0.15e-15}' \
	  '[[corner]]' 'name = "ss_rc_low"' 'process = "ss"' 'vdd = 0.665' 'temp = 125' \
	  'params = {fin = 2.5e9, rscale = 0.85, cscale = 0.85, cwire = 0.15e-15}' \
	  '[[corner]]' 'name = "ff_rc_high"' 'process = "ff"' 'vdd = 0.735' 'temp = -40' \
	  'params = {fin = 2.5e9, rscale = 1.15, cscale = 1.15, cwire = 0.15e-15}' > build/crossings/pohtap.toml
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo $$b $$c; done; done | \
	  xargs -P 2 -n 2 sh -c 'signoff sim build/crossings/pohtap.toml $$0 --corner $$1 -j 1 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1 \
	    && grep "^$$0 $$1" build/crossings/$$0.$$1.log || { echo "FAILED: $$0 at $$1"; exit 1; }'
