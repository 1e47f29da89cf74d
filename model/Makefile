BUILD := ../build/model
TOP := model_tb
SOURCES := $(wildcard ../rtl/*.sv) kunqgen_params.sv $(filter-out kunqgen_params.sv,$(wildcard *.sv)) ../tb/model_tb.sv

# Verilator's own defaults add -O2 and -march=native to the C++ build; -march=native is replaced so that
# the binary runs on any x86-64 machine that shares the build folder.
VERILATOR_FLAGS := --binary --timing -j 1 --top-module $(TOP) --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY -Wno-TIMESCALEMOD \
	-CFLAGS -O2 -CFLAGS -march=x86-64 --Mdir $(BUILD)/obj

.PHONY: all clean

all: $(BUILD)/$(TOP)

$(BUILD)/$(TOP): $(SOURCES) Makefile
	@mkdir -p $(BUILD)
	verilator $(VERILATOR_FLAGS) $(SOURCES) -o $(abspath $@)

clean:
	rm -rf $(BUILD)
