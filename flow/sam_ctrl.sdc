# ------------------------------------------------------------------
# sam_ctrl.sdc    timing constraints of the calibration logic
# ------------------------------------------------------------------
current_design sam_ctrl

# ------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------
set period 2000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# The comparator evaluates while strobe is high. Strobe rises on a
# falling edge of clk and falls on the next rising edge, so it is
# modelled as a clock on its own port with the logic's real latency.
create_generated_clock -name strobe -source [get_ports clk] -edges {2 3 4} [get_ports strobe]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
# Each control line drives a few gates in the analog blocks and the
# route across the channel. The channel benches switch these lines with
# 2 ns edges, so the real edges are held faster than that.
set_load 0.05 [all_outputs]
set_max_transition 1.5 [current_design]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
# The comparator decides 20 to 58 ns after strobe rises with 100 uV at
# its input in the schematic bench. A smaller input takes longer, so
# 200 ns is allowed, which still leaves the rest of the half cycle.
set_input_delay -clock strobe -max 200.0 [get_ports cmp]
set_input_delay -clock strobe -min 5.0 [get_ports cmp]

# rst_n is asynchronous and only clears the reset synchroniser, whose
# release is retimed to clk. Its arrival is bounded to a quarter period
# and its hold check is removed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 500.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------
# The trim and control lines switch analog blocks that the excitation
# edges also switch. Every output must settle within 50 ns of the edge
# that launches it, on either edge of clk. Strobe is a clock and is
# timed through the comparator's input instead.
set settle   50.0
set controls [get_ports {trim[*] cal ca_rst int_rst settle cal_done}]

set_output_delay -clock clk -max [expr {$period / 2 - $settle}] $controls
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - $settle}] -add_delay $controls
set_output_delay -clock clk -min 0.0 -add_delay $controls
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $controls
