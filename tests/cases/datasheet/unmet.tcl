# tests/61_datasheet.test.tcl: run/ fails span_hi on the extracted netlist at ss only
unmet span_hi pex -corners {ss_1v1_125} -worst 0.93 -why "fixture: listed where it fails"
