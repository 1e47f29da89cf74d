include sources.mk
BUILD   := ../build/logic

.PHONY: check lint synth reset

check: lint synth

lint:
	verilator --lint-only -Wall --top-module kunqgen_logic $(SOURCES)

# yosys-abc hangs with a long TMPDIR
synth:
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -p "read_slang $(SOURCES); hierarchy -top kunqgen_logic; proc; opt; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr; synth -top kunqgen_logic; stat"
	@if grep -i '^warning' $(BUILD)/synth.log; then echo "synth: warnings above"; exit 1; fi

reset:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/reset_tb ../tb/reset_tb.sv $(SOURCES)
	vvp -n $(BUILD)/reset_tb > $(BUILD)/reset.log; status=$$?; cat $(BUILD)/reset.log; exit $$status
