# port budgets count from the built tree, so the sdc is read again before timing repair
set ::clock_tree_built 1
source $::env(PLL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper -max_passes $::env(PLL_SETUP_REPAIR_PASSES)

detailed_placement
check_placement -verbose
