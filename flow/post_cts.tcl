# After the clock tree (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1 in config.mk):
# the SDC's port budgets count from the clock's mean arrival at the registers, which exists
# only now, so the SDC is read again before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(SAR5_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
