BUILD := ../build/logic
TOP := logic_tb
SOURCES := $(wildcard ../rtl/*.sv) ../model/kunqgen_params.sv \
	$(filter-out ../model/kunqgen_params.sv,$(wildcard ../model/*.sv)) logic_tb.sv

# verilator's default C++ flags carry -march=native, which gcc 12.2 miscompiles here
VERILATOR_FLAGS := --binary --timing -j 1 --top-module $(TOP) -Wno-fatal -Wno-lint -Wno-style \
	-CFLAGS -O2 -CFLAGS -march=x86-64 --Mdir $(BUILD)/obj

.PHONY: all clean

all: $(BUILD)/$(TOP)

$(BUILD)/$(TOP): $(SOURCES) Makefile
	@mkdir -p $(BUILD)
	verilator $(VERILATOR_FLAGS) $(SOURCES) -o $(abspath $@)

clean:
	rm -rf $(BUILD)
