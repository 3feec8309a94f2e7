* subckt res has no vss port
*@wires res
cw_a a vss 1f
