# shared by model/Makefile and tb/Makefile, which set BUILD, TOP and SOURCES before including it
# Verilator's own C++ flags are -Os with no -march. -O1 built the logic testbench in about 60 % of the CPU time of
# -O2, and it ran within 10 %. -march stays generic because gcc 12.2 miscompiles under -march=native on some hosts.
VERILATOR_FLAGS := --binary --timing -j 1 --top-module $(TOP) --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style \
	-Wno-ZERODLY -Wno-TIMESCALEMOD -CFLAGS -O1 -CFLAGS -march=x86-64 --Mdir $(BUILD)/obj

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BINARY := $(BUILD)/$(TOP)
STAMP := $(BINARY).sources

# the stamp holds the tool, the flags and a digest of each source, with paths from the project's root so that a
# copy of the project elsewhere reads the same; spicerun/harness.py compares it with the tree's before a run
MANIFEST = version="$$(verilator --version)" && printf 'tool %s\nflags %s\n' "$$version" "$(VERILATOR_FLAGS)" && \
	cd $(ROOT) && sha256sum $(sort $(patsubst $(ROOT)/%,%,$(abspath $(SOURCES))))

.PHONY: all manifest clean

# rebuilt whenever the stamp differs, never on file times: signoff copies the project and its build for each
# fault, and a copy can reorder them
all:
	@mkdir -p $(BUILD)
	@($(MANIFEST)) > $(STAMP).new
	@if [ -x $(BINARY) ] && cmp -s $(STAMP).new $(STAMP); then \
		rm -f $(STAMP).new; echo "$(BINARY) matches its sources"; \
	else \
		rm -rf $(STAMP) $(BINARY) $(BUILD)/obj; \
		echo "building $(BINARY): no stamp, or the stamp differs from its sources and flags"; \
		verilator $(VERILATOR_FLAGS) $(SOURCES) -o $(abspath $(BINARY)) || { rm -f $(STAMP).new; exit 1; }; \
		mv $(STAMP).new $(STAMP); \
	fi

manifest:
	@$(MANIFEST)

clean:
	rm -rf $(BUILD)
