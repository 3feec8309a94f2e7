# tests/02_wires.test.tcl: a view that does not exist: bad input
unmet icp_tt nokitview -corners {tt_1v2_27} -worst 79.5 -why "no such view"
