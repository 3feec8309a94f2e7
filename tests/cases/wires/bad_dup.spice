* the same element twice in one subckt
*@wires top
cw_mid mid vss 1f
cw_out out vss 1f
cw_mid out vss 1f
