current_design kunqgen_logic

# times in ps, loads in fF
create_clock -name ref -period 4000 [get_ports clk]
create_clock -name div -period 950 [get_ports div]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The div-domain count is read only after the gate has closed and its acknowledge has come back
# through two flip-flops on ref, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group ref -group div

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# register port, driven and sampled on ref's rising edge
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -max 1200 -clock ref $register_inputs
set_input_delay -min 200 -clock ref $register_inputs
set_output_delay -max 1200 -clock ref [get_ports reg_rdata[*]]
set_output_delay -min 0 -clock ref [get_ports reg_rdata[*]]

# comparator decision, captured on ref's falling edge
set_input_delay -max 1000 -clock ref [get_ports qerr]
set_input_delay -min 200 -clock ref [get_ports qerr]

# analog controls
set analog_outputs [get_ports {bias_en ring_en pfd_en vhold_en div_rst qen band[*] p4 s[*] locked
  trim_iq_u[*] trim_iq_b[*] trim_i_u[*] trim_i_b[*] trim_q_u[*] trim_q_b[*] qsel[*]}]
set_output_delay -max 1000 -clock ref $analog_outputs
set_output_delay -min 0 -clock ref $analog_outputs

# chop and the offset lines are launched on ref's falling edge and must be steady before the
# comparator's next rising edge
set comparator_outputs [get_ports {chop os_pb[*] os_nb[*]}]
set_output_delay -max 1000 -clock ref $comparator_outputs
set_output_delay -min 0 -clock ref $comparator_outputs

# rst_n is released through two flip-flops on ref, and lockwin is sampled by the detector at
# neither clock's edge, so both are asynchronous inputs.
set_false_path -from [get_ports {rst_n lockwin}]
