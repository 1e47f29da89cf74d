PYTHON ?= python3
CONFIG := signoff/kunqgen.toml
LOOP_TT := build/signoff/kunqgen.sim.loop/spec/loop/tt

.PHONY: all loop test check settled plots clean

all: loop

loop:
	signoff sim $(CONFIG) loop --corner tt
	cat build/signoff/kunqgen.sim.loop/spec/table.md

test:
	$(PYTHON) -m pytest -q tests

check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# the whole transistor deck from the phase error until settled, at tt, on one thread (about 2.7 CPU-hours)
settled: $(LOOP_TT)/header.spice
	SIGNOFF_DIR=build/settled SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 \
	SIGNOFF_HEADER=$(abspath $(LOOP_TT)/header.spice) SIGNOFF_NETLIST=$(abspath $(LOOP_TT)/cells.spice) \
	$(PYTHON) benches/loop.py --settled | tee build/settled.txt

$(LOOP_TT)/header.spice:
	signoff sim $(CONFIG) loop --corner tt

# the settled whole-deck run where it has finished, else the settling run
plots:
	if [ -f build/settled/cycles.txt ]; then $(PYTHON) scripts/plot_lock.py --settled build/settled; \
	else $(PYTHON) scripts/plot_lock.py; fi

clean:
	rm -rf build
