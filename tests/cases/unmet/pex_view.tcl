# checker case (tests/00_tools.test.tcl): res_fail, pex view: an entry for the other view does not cover sch
unmet mism_corners pex -corners {mc7} -worst 5.6 -why "other view"
