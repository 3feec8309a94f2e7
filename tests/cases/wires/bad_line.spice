* not a wiring capacitor line (3 fields)
*@wires inv
cw_y y vss
