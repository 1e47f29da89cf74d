BUILD := ../build/model
TOP := model_tb
SOURCES := $(wildcard ../rtl/*.sv) kunqgen_params.sv $(filter-out kunqgen_params.sv,$(wildcard *.sv)) ../tb/model_tb.sv

include ../tb/verilator.mk
