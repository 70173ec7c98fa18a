# Timing repair after the clock tree

# Read the SDC again with the tree built, so that the repair sees the
# propagated clock. The flow has dropped SDC_FILE by this stage, so the
# path comes under its own name.
set ::clock_tree_built 1
read_sdc $::env(LNA_CTRL_SDC)
repair_timing_helper
detailed_placement
