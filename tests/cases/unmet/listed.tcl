# checker case (tests/00_tools.test.tcl): res_fail: mism_corners fails at mc7 only (5.6 %), listed there
unmet mism_corners sch -corners {mc7} -worst 5.6 -why "listed where it fails"
