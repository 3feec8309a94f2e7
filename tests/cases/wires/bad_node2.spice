* second node not vss
*@wires inv
cw_y y vdd 1f
