* malformed value
*@wires inv
cw_y y vss 2.0ff
