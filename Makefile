CONFIG := signoff/kunqgen.toml
LOOP_TT := build/signoff/kunqgen.sim.loop/spec/loop/tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy matplotlib pytest

# every recipe runs in the project's environment, and signoff's benches, which are started as python3, find it
# first on PATH; the caches and yosys's history go under build/, so that the tools leave nothing in HOME
export VIRTUAL_ENV := $(CURDIR)/$(VENV)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR := $(CURDIR)/build/cache/matplotlib
export XDG_CACHE_HOME := $(CURDIR)/build/cache
export XDG_STATE_HOME := $(CURDIR)/build/cache/state

ON_PATH = [ "$$(command -v python3)" = "$(CURDIR)/$(PYTHON)" ] || \
	{ echo "make: python3 on PATH is $$(command -v python3), not $(CURDIR)/$(PYTHON)" >&2; exit 1; }

.PHONY: all main loop test check settled plots clean venv harness model logic rtl crossings wire-loads mismatch

all: main

# the model's lock from reset at tt (seconds), then the transistor loop at tt, each with its CPU time;
# the model reads model/params/tt.txt, which scripts/model_params.py makes from the model bench
main: venv model
	@$(ON_PATH)
	$(PYTHON) scripts/main_job.py

# python environment, made once; a failed step removes it, so that the next make starts again
venv: $(VENV)/.installed

$(VENV)/.installed:
	@rm -rf $(VENV)
	@python3 -m venv $(VENV) || { rm -rf $(VENV); \
		echo "make: python3 cannot make a virtual environment: install python3-venv (apt-get install python3-venv)" >&2; \
		exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES) || { rm -rf $(VENV); \
		echo "make: pip could not install $(PACKAGES) into $(VENV)" >&2; exit 1; }
	@touch $@

# the table is printed whatever the outcome, then the command's status is returned
loop: venv model
	@status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	cat build/signoff/kunqgen.sim.loop/spec/table.md 2>/dev/null || echo "signoff sim wrote no table"; \
	exit $$status

test: venv
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; \
	exit $$status

# the Verilator builds are made here, before signoff run, and every bench checks their stamps
check: test rtl harness
	@$(ON_PATH)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# a run of the loop bench at tt; signoff sim returns 1 while any row of the bench stands in pending,
# so the run counts as made when the bench has written its output
$(LOOP_TT)/header.spice $(LOOP_TT)/settle.txt: | venv model
	signoff sim $(CONFIG) loop --corner tt || test -f $@

# the whole transistor deck from the phase error until settled, at tt, on one thread (about 2.7 CPU-hours)
settled: $(LOOP_TT)/header.spice | venv
	SIGNOFF_DIR=build/settled SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 \
	SIGNOFF_HEADER=$(abspath $(LOOP_TT)/header.spice) SIGNOFF_NETLIST=$(abspath $(LOOP_TT)/cells.spice) \
	$(PYTHON) benches/loop.py --settled | tee build/settled.txt

RING_TT := build/signoff/kunqgen.sim.ring/spec/ring/tt

$(RING_TT)/run.log: | venv
	signoff sim $(CONFIG) ring --corner tt || test -f $@

MODEL_TT := build/signoff/kunqgen.sim.model/spec/model/tt

$(MODEL_TT)/noise/phase_noise_n18.txt: | venv model
	signoff sim $(CONFIG) model --corner tt || test -f $@

# the settled whole-deck run where it has finished, else the settling run of the loop bench at tt;
# the tuning curves from the ring bench at tt; the phase noise from the model bench at tt
plots: $(RING_TT)/run.log $(MODEL_TT)/noise/phase_noise_n18.txt | venv
	if [ -f build/settled/cycles.txt ]; then $(PYTHON) scripts/plot_lock.py --settled build/settled; \
	else $(MAKE) $(LOOP_TT)/settle.txt && $(PYTHON) scripts/plot_lock.py; fi
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_phase_noise.py

# the shortest bench of each block at the two crossings of the specification's ranges, outside CI
# (about 50 CPU-minutes); CROSSING_BENCHES picks some of ring, divider, count, pump, buffers and model
CROSSING_BENCHES ?=
CROSSING_JOBS ?= 2

crossings: venv model
	$(PYTHON) scripts/crossings.py -j $(CROSSING_JOBS) $(CROSSING_BENCHES)

# the buffers bench with 64 seeds at each of MISMATCH_CORNERS, outside CI (about four times the row's
# CPU a corner); figures in build/mismatch/, table in doc/mismatch.rst
MISMATCH_CORNERS ?= tt slow fast

mismatch: venv
	$(PYTHON) scripts/mismatch.py $(MISMATCH_CORNERS)

# verilator builds of the model harness and the logic testbench, each remade when its sources or flags differ
# from its stamp; the logic's lint, synthesis check and Icarus reset test
harness: model logic

model:
	$(MAKE) -C model

logic:
	$(MAKE) -C tb

rtl:
	$(MAKE) -C rtl check reset

# every bench with corners at tt, slow and fast with wire = 2, three runs at a time, each in
# build/wire_loads/BENCH/CORNER, then one table of their rows and figures in build/wire_loads/table.md;
# WIRE_BENCHES picks benches and the order to start them in; benches with no corners are listed, not run
WIRE_BENCHES ?=
WIRE_JOBS ?= 3

wire-loads: venv model
	$(PYTHON) scripts/wire_loads.py --jobs $(WIRE_JOBS) $(WIRE_BENCHES)

clean:
	rm -rf build

# the logic through the stock OpenROAD flow into build/flow, judged at the slow and fast corners
.PHONY: flow
flow: venv
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) benches/flow.py
