current_design eisrot_ctrl

# CLOCKS
set reference_period 8.0
create_clock -name ref_clk -period $reference_period [get_ports ref_clk]

# The band count accepts rings up to 4.8 GHz, so fb_clk is timed at 5 GHz / 32.
set feedback_period 6.4
create_clock -name fb_clk -period $feedback_period [get_ports fb_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set detector_inputs [get_ports {cw taps_ok win}]
set divider_inputs [get_ports {q[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -clock ref_clk -max [expr {0.3 * $reference_period}] $register_inputs
set_input_delay -clock ref_clk -min 0.0 $register_inputs
set_input_delay -clock ref_clk -max [expr {0.3 * $reference_period}] [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.0 [get_ports rst_n]
set_output_delay -clock ref_clk -max [expr {0.3 * $reference_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# CROSSINGS
# An unclocked input starts no timed path, so the asynchronous inputs launch on the reference
# edge and the bounds below replace the cycle.
set_input_delay -clock ref_clk 0.0 $detector_inputs
set_input_delay -clock ref_clk 0.0 $divider_inputs

# cw, taps_ok and win enter through two flip-flops each: they keep a short bound on their
# wire and no hold check.
set_max_delay 2.0 -ignore_clock_latency -from $detector_inputs
set_false_path -hold -from $detector_inputs

# q is read only while the divider is frozen, so its paths into the count get one reference period.
set_max_delay $reference_period -ignore_clock_latency -from $divider_inputs
set_false_path -hold -from $divider_inputs

# The Gray count crosses into the reference domain: its bits must land within one fb period.
set_max_delay $feedback_period -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# Reset releases while div_run holds the divider, so fb_clk is still then.
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]
