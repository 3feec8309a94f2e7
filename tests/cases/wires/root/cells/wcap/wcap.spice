* wcap: 1 pF behind 1 ohm; n is an internal net (a test cell, not a project cell)
.subckt wcap a vss
r1 a n 1
c0 n vss 1p
.ends wcap
