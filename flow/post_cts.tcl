# After clock tree synthesis (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again so that the
# port budgets count from the built tree's mean arrival, then repair setup and hold at both
# corners and legalise.
set ::clock_tree_built 1
source $::env(LDO_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
