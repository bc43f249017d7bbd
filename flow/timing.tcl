# mamcp_ctrl routed timing

# Read both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# Read the routed design
set results $::env(RESULTS_DIR)
read_verilog $results/6_final.v
link_design $::env(DESIGN_NAME)
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# Report the worst paths
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded
}

# Print the worst slacks
foreach corner $::env(CORNERS) {
    puts "slack $corner setup [worst_slack -max -corner $corner]"
    puts "slack $corner hold [worst_slack -min -corner $corner]"
}

# Write the constraints in force
write_sdc -no_timestamp $::env(SDC_READBACK)
