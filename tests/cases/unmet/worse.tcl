# checker case (tests/00_tools.test.tcl): res_fail: recorded 5.34 %, measured 5.6 %: 0.26 worse, just past the 0.25 slack
unmet mism_corners sch -corners {mc7} -worst 5.34 -why "just past the slack"
