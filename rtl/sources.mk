SOURCES := kunqgen_regs.sv kunqgen_counter.sv kunqgen_bandsearch.sv kunqgen_lockdetect.sv \
           kunqgen_quadloop.sv kunqgen_sequencer.sv kunqgen_logic.sv
