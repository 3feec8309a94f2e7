* capacitor before any group
cw_y y vss 1f
*@wires inv
