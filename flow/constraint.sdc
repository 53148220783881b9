# Cindel control logic constraints

source /opt/signoff/sdc.tcl

# Clocks

# Reference, 40 MHz
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]

# Take the divided clock's shortest period from the fastest ring, 2187.8 MHz
# at ff in band 0 with vtune at the rail, over the least ratio of 14, which is
# 6.40 ns. Round it down to a quarter of the reference period, so that the two
# clocks have a common period.
create_clock -name fb -period 6.25 [get_ports fb]

# Derates at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {reg_write reg_address* reg_write_data*}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {clk_ref fb near rst_n reg_write reg_address* reg_write_data*}]
set_load 0.010 $outputs

# Port budgets

# Give the register interface and the analog blocks 10 ns of the 25 ns
# reference period outside the block on each side, and no hold margin, as
# for a neighbour's register on the same tree
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Crossings

# Bound the Gray count's crossing into the reference domain by one fb period,
# so the bits that the first stage samples differ by one count at most
set gray_first_stage [get_cells frequency_counter.gray_crossing.first_stage*]
set_max_delay 6.25 -ignore_clock_latency -from [get_clocks fb] -to $gray_first_stage
set_false_path -hold -from [get_clocks fb] -to $gray_first_stage

# Bound the reset release at the fb counter by one reference period. fb may run
# at the release, but a count is the difference of two samples taken long after
# it, so a bit released one fb edge late only moves a start value that cancels.
set reset_release [get_cells reset_release.data_out*]
set_max_delay 25.0 -ignore_clock_latency -from $reset_release -to [get_clocks fb]
set_false_path -hold -from $reset_release -to [get_clocks fb]

# Give the asynchronous near flag and reset a start on the reference, since an
# input with no clock starts no path, and bound each into its two-flop
# synchroniser like any other input
set asynchronous_inputs [get_ports {near rst_n}]
set_input_delay {*}$outside 0.0 $asynchronous_inputs

set near_first_stage [get_cells near_crossing.first_stage*]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports near] -to $near_first_stage
set_false_path -hold -from [get_ports near] -to $near_first_stage

set reset_stages [get_cells reset_release.*]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
set_false_path -hold -from [get_ports rst_n] -to $reset_stages
