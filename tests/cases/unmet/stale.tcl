# checker case (tests/00_tools.test.tcl): res_fail: mc3 (4.1 %) passes but is listed
unmet mism_corners sch -corners {mc3 mc7} -worst 5.6 -why "a listed corner passes"
