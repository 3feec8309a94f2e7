* tests/02_wires.test.tcl: a tiny netlist for tools/wires.tcl (never simulated)
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* .ends with the name; a port on a continuation line
.subckt top vdd vss in
+ out
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends top
* no vss port
.subckt res a b sub
xr a b sub sky130_fd_pr__res_high_po_0p35 l=2
.ends
