* a group without a name
*@wires
cw_y y vss 1f
