# checker case (tests/00_tools.test.tcl): a row not in spec/spec.tcl: bad input
unmet nosuchrow sch -corners {tt_1v2_27} -worst 1 -why "no such row"
