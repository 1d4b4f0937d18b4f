# Timing repair after clock tree synthesis, with the port delays counted
# from the built tree. The flow runs it as POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1, so this is the only repair after the tree.
set ::clock_tree_built 1
source $::env(NEWKEL_SDC)
# The SDC's loads come after the flow's estimate of the wires: estimate again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
