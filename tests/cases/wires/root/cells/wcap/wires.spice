* wiring budget of the test cell: 2 pF on the internal net n
*@wires wcap
cw_n n vss 2p
