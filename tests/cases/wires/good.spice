* tests/02_wires.test.tcl: a good overlay (comments, blank lines, both .ends forms)
*@wires inv
cw_y y vss 0.5f

*@wires top
* an internal net and the port from the + line; a bare number is farads
cw_mid mid vss 2.0f
cw_out out vss .5p
cw_in  in  vss 1e-15
