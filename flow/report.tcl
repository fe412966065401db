# Run through the stock flow's 'run' target, which sets the platform's and the design's variables.

# CORNERS
define_corners slow fast typical
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
foreach library $::env(TYP_LIB_FILES) { read_liberty -corner typical $library }

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_units

# CONSTRAINTS
# Slack means nothing on an untimed path, so the bench fails on any line between the marks.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# SLACK
# One path a group at each corner; the derate comes with the SDC.
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3
  report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3
}

# POWER
# In lock fb_clk runs at the reference's 125 MHz. Inputs toggle once in ten reference cycles.
create_clock -name fb_clk -period 8.0 [get_ports fb_clk]
set_power_activity -input -activity 0.1
report_power -scene typical -digits 4

# CELLS
report_design_area
