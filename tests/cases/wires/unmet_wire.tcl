# tests/02_wires.test.tcl: res/ fails icp_tt in the wire view only, listed there
unmet icp_tt wire -corners {tt_1v2_27} -worst 79.5 -why "fixture: listed where it fails"
