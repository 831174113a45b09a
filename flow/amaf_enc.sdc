current_design amaf_enc

# VIRTUAL CLOCK
# The code lines to the switch gates are low-passed at about 140 ns, so the encoder gets 20 ns
# to settle.
create_clock -name code -period 20.0

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay -clock code -max 4.0 [all_inputs]
set_input_delay -clock code -min 0.0 [all_inputs]
set_output_delay -clock code -max 4.0 [all_outputs]
set_output_delay -clock code -min 0.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
