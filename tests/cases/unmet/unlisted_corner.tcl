# checker case (tests/00_tools.test.tcl): res_fail: fails at mc7, the entry names ss_1v1_125 only
unmet mism_corners sch -corners {ss_1v1_125} -worst 5.6 -why "wrong corner"
