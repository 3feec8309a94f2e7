# checker case (tests/00_tools.test.tcl): res_good: mism_corners meets its limit everywhere but is listed
unmet mism_corners sch -corners {mc3} -worst 5.6 -why "met, still listed"
