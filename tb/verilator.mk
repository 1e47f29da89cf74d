# shared by model/Makefile and tb/Makefile, which set BUILD, TOP and SOURCES before including it
# Verilator's own C++ flags are -Os with no -march. -O1 builds the logic testbench in 36 CPU-seconds against 58
# at -O2 and runs it within 10 %, and every bench builds its own copy. -march stays generic because gcc 12.2
# miscompiles under -march=native on some hosts.
VERILATOR_FLAGS := --binary --timing -j 1 --top-module $(TOP) --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style \
	-Wno-ZERODLY -Wno-TIMESCALEMOD -CFLAGS -O1 -CFLAGS -march=x86-64 --Mdir $(BUILD)/obj

.PHONY: all clean

all: $(BUILD)/$(TOP)

$(BUILD)/$(TOP): $(SOURCES) Makefile $(lastword $(MAKEFILE_LIST))
	@mkdir -p $(BUILD)
	verilator $(VERILATOR_FLAGS) $(SOURCES) -o $(abspath $@)

clean:
	rm -rf $(BUILD)
