# The transistor-level lock deck (~10 min of one core) is the longest deck
# of the simulation batch (tools/run_tests.tcl: simjob, sim): it starts first
# and counts as one deck of the pool; tests/50_system.test.tcl checks it.
