# Timing repair after the clock tree

# Pad the tie cell
source [file join [file dirname [info script]] padding.tcl]

# Read the constraints again with the tree built, so that the clock is propagated
set ::clock_tree_built 1
source $::env(MAMCP_CTRL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
