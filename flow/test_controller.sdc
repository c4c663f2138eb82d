# ------------------------------------------------------------
# test_controller.sdc  TCK constraints of the test controller
# ------------------------------------------------------------
current_design test_controller

# ------------------------------------------------------------
# Clock
# ------------------------------------------------------------
create_clock -name TCK -period 100 [get_ports TCK]
set_clock_uncertainty -setup 0.25 [get_clocks TCK]
set_clock_uncertainty -hold  0.05 [get_clocks TCK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------
# Each output drives the 1.8 V input of one level shifter (5 V gates,
# about 20 fF) and its wire across the analog top.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# ------------------------------------------------------------
# Serial input
# ------------------------------------------------------------
# The tester changes TM on the falling edge of TCK, half a period ahead
# of the rising edge that samples it.
set_input_delay -clock TCK -clock_fall -max 10 [get_ports TM]
set_input_delay -clock TCK -clock_fall -min 0  [get_ports TM]

# ------------------------------------------------------------
# Outputs
# ------------------------------------------------------------
# The level shifters behind the outputs take up to 20 ns at 1.62 V.
set_output_delay -clock TCK -max 20 [all_outputs]
set_output_delay -clock TCK -min 0  [all_outputs]

# ------------------------------------------------------------
# Asynchronous reset
# ------------------------------------------------------------
# RSTN low or DIM high clears the registers with no clock, and the
# release reaches the shift and mode registers only through the
# two-stage synchroniser. Checks of RSTN and DIM against TCK therefore
# mean nothing: the removal side is cut, and the recovery side gives
# way to a bound of 10 ns on the assertion inside the block. From DIM to
# DRV_EN the bound adds the 20 ns output delay of the level shifter.
set_input_delay -clock TCK 0 [get_ports {RSTN DIM}]
set_false_path -hold -from [get_ports {RSTN DIM}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {RSTN DIM}]
set_max_delay 30 -ignore_clock_latency -from [get_ports DIM] -to [get_ports DRV_EN]

# ------------------------------------------------------------
# Derate
# ------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
