* pfd -- tri-state phase-frequency detector, SKY130, 1.2 V (OPCRAB issue 3)
* Two resettable rising-edge D=1 flip-flops (static NAND latches) and a shared
* reset NAND whose inputs are the flip-flop outputs delayed by inverter - poly
* resistor - inverter each: that delay sets the minimum UP/DN pulse at zero
* phase error (~0.5 ns, paper Sec. III.b).
*   ref rising -> up high; div rising -> dn high; both high -> reset.
* All logic lvt (nfet L 0.15, pfet L 0.35): pfet_01v8 is too weak at ss
* 1.1 V -40 C.  Logic gates 0.6x of a first all-lvt sizing that doubled the
* cell's area (the block's area row); the reset NAND and the delay keep
* their size.  The wiring budget (wires.spice) adds 16-18 % to the pulse.
* The resistor has no process corner, so that part of the delay does not
* track the MOS corners and the pulse spreads less over corners (README).
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
.ends
* output buffer: drives the Shoji chain's input (kept at the size the chains
* were trimmed with)
.subckt pfd_buf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.0 l=0.35
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15
.ends
* reset delay, second inverter: its gate is most of the C the resistor
* charges (large, so the 2 fF wire budget on qur/qdr changes the RC little)
.subckt pfd_dly a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15
.ends
* NAND2, latch gates off the reset loop
.subckt pfd_nand2s a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
xna y a m vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
.ends
* NAND2, skewed strong pull-up (qb: rises inside the reset loop)
.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35
xna y a m vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
.ends
* NAND2, skewed strong pull-down (q): only its fall lies inside the loop
.subckt pfd_nand2q a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35
xna y a m vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15
.ends
* reset NAND: strong pull-down starts the reset; strong pull-up holds rstb
* stiff against the kick of the gates it drives when one flip-flop switches
* just before the other (with P 3.36 dz_gain was 1.05 at ss, with 8 1.02)
.subckt pfd_nand2x a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35
xna y a m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
.ends
.subckt pfd_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35
xna y a m1 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
xnc m2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15
.ends
* resettable rising-edge D=1 flip-flop: q rises on clk rising, rstb low clears.
* x (master) is set while clk is low, cleared by rstb; q is set by clk&x and
* cleared by rstb directly through the NAND3 (short reset path).
.subckt pfd_dff clk rstb q vdd vss
xi  clk clkb vdd vss pfd_inv
xsx clkb rstb sbx vdd vss pfd_nand2s
xx  sbx xb x vdd vss pfd_nand2s
xxb x rstb xb vdd vss pfd_nand2s
xsq clk x rstb sbq vdd vss pfd_nand3
xq  sbq qb q vdd vss pfd_nand2q
xqb q rstb qb vdd vss pfd_nand2
.ends
.subckt pfd vdd vss ref div up dn
xfu ref rstb qu vdd vss pfd_dff
xfd div rstb qd vdd vss pfd_dff
* reset delay per side: inverter - res_high_po 6 um (~7 kohm) - inverter
xdu1 qu qu1 vdd vss pfd_inv
xru qu1 qur vss sky130_fd_pr__res_high_po_0p35 l=6
xdu2 qur qud vdd vss pfd_dly
xdd1 qd qd1 vdd vss pfd_inv
xrd qd1 qdr vss sky130_fd_pr__res_high_po_0p35 l=6
xdd2 qdr qdd vdd vss pfd_dly
xrst qud qdd rstb vdd vss pfd_nand2x
* output buffers
xou1 qu upb vdd vss pfd_inv
xou2 upb up vdd vss pfd_buf
xod1 qd dnb vdd vss pfd_inv
xod2 dnb dn vdd vss pfd_buf
.ends
