# TIMING REPAIR AFTER THE TREE
# The SDC is read again now that the tree is built, so that the core-side ports count
# from the mean clock arrival at the registers. write_sdc's copy from before the tree
# still counts them from the clock port.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
