# checker case (tests/00_tools.test.tcl): a view other than sch or pex: bad input
unmet mism_corners lay -corners {mc7} -worst 5.6 -why "no such view"
