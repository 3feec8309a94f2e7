# checker case (tests/00_tools.test.tcl): res_fail: recorded 5.36 %, measured 5.6 %: 0.24 worse, inside the 5 % x 5 = 0.25 slack
unmet mism_corners sch -corners {mc7} -worst 5.36 -why "just inside the slack"
