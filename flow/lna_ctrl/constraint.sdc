# lna_ctrl timing

current_design lna_ctrl

# The switch controls must settle within 2 ns of a MODE edge. The decoder has
# no clock, so a virtual clock of that period times every input-to-output path.
create_clock -name settle -period 2.0

set inputs  [all_inputs]
set outputs [all_outputs]

# Launch at the edge and capture one period later
set_input_delay  -max 0.0 -clock settle $inputs
set_output_delay -max 0.0 -clock settle $outputs

# Zero minimum delays time hold as the fastest input-to-output path, which
# must not reach an output ahead of the edge that launched it
set_input_delay  -min 0.0 -clock settle $inputs
set_output_delay -min 0.0 -clock settle $outputs

# Drive the inputs from a small buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Load each output with 150 to 300 um of wire and the 10 kohm gate feed
set_load 0.045 $outputs

# Derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
