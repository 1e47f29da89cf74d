BUILD := ../build/logic
TOP := logic_tb
SOURCES := $(wildcard ../rtl/*.sv) ../model/kunqgen_params.sv \
	$(filter-out ../model/kunqgen_params.sv,$(wildcard ../model/*.sv)) logic_tb.sv

include verilator.mk
