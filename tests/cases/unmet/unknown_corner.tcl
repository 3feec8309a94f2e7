# checker case (tests/00_tools.test.tcl): a corner tools/corners.tcl does not know: bad input
unmet mism_corners sch -corners {xx_1v2_27} -worst 5.6 -why "no such corner"
