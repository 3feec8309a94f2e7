* a bare 2 is 2 F: a forgotten suffix
*@wires inv
cw_y y vss 2
