set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# the SDC sets the port loads again, which the timer ignores until the
# parasitics are estimated anew
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
