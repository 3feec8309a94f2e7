* mid is a net of top, not of inv
*@wires inv
cw_m mid vss 1f
