PYTHON ?= python3
CONFIG := signoff/kunqgen.toml
LOOP_TT := build/signoff/kunqgen.sim.loop/spec/loop/tt

.PHONY: all main loop test check settled plots clean model logic rtl crossings wire-loads mismatch

all: main

# the model's lock from reset at tt (seconds), then the transistor loop at tt, each with its CPU time;
# the model reads model/params/tt.txt, which scripts/model_params.py makes from the model bench
main: model
	$(PYTHON) scripts/main_job.py

# the table is printed whatever the outcome, then the command's status is returned
loop:
	@status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	cat build/signoff/kunqgen.sim.loop/spec/table.md 2>/dev/null || echo "signoff sim wrote no table"; \
	exit $$status

test:
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; \
	exit $$status

check: test rtl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# a run of the loop bench at tt; signoff sim returns 1 while any row of the bench stands in pending,
# so the run counts as made when the bench has written its output
$(LOOP_TT)/header.spice $(LOOP_TT)/settle.txt:
	signoff sim $(CONFIG) loop --corner tt || test -f $@

# the whole transistor deck from the phase error until settled, at tt, on one thread (about 2.7 CPU-hours)
settled: $(LOOP_TT)/header.spice
	SIGNOFF_DIR=build/settled SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 \
	SIGNOFF_HEADER=$(abspath $(LOOP_TT)/header.spice) SIGNOFF_NETLIST=$(abspath $(LOOP_TT)/cells.spice) \
	$(PYTHON) benches/loop.py --settled | tee build/settled.txt

RING_TT := build/signoff/kunqgen.sim.ring/spec/ring/tt

$(RING_TT)/run.log:
	signoff sim $(CONFIG) ring --corner tt || test -f $@

MODEL_TT := build/signoff/kunqgen.sim.model/spec/model/tt

$(MODEL_TT)/noise/phase_noise_n18.txt:
	signoff sim $(CONFIG) model --corner tt || test -f $@

# the settled whole-deck run where it has finished, else the settling run of the loop bench at tt;
# the tuning curves from the ring bench at tt; the phase noise from the model bench at tt
plots: $(RING_TT)/run.log $(MODEL_TT)/noise/phase_noise_n18.txt
	if [ -f build/settled/cycles.txt ]; then $(PYTHON) scripts/plot_lock.py --settled build/settled; \
	else $(MAKE) $(LOOP_TT)/settle.txt && $(PYTHON) scripts/plot_lock.py; fi
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_phase_noise.py

# the shortest bench of each block at the two crossings of the specification's ranges, outside CI
# (about 50 CPU-minutes); CROSSING_BENCHES picks some of ring, divider, count, pump, buffers and model
CROSSING_BENCHES ?=
CROSSING_JOBS ?= 2

crossings:
	$(PYTHON) scripts/crossings.py -j $(CROSSING_JOBS) $(CROSSING_BENCHES)

# the buffers bench with 64 seeds at each of MISMATCH_CORNERS, outside CI (about four times the row's
# CPU a corner); figures in build/mismatch/, table in doc/mismatch.rst
MISMATCH_CORNERS ?= tt slow fast

mismatch:
	$(PYTHON) scripts/mismatch.py $(MISMATCH_CORNERS)

# verilator builds of the model harness and the logic bench; the logic's lint, synthesis check and
# Icarus reset test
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

wire-loads:
	$(PYTHON) scripts/wire_loads.py --jobs $(WIRE_JOBS) $(WIRE_BENCHES)

clean:
	rm -rf build

# the logic through the stock OpenROAD flow into build/flow, judged at the slow and fast corners
.PHONY: flow
flow:
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) benches/flow.py
