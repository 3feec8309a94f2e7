* unknown subckt
*@wires nosuch
cw_y y vss 1f
