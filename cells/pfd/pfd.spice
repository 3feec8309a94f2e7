* pfd -- tri-state phase-frequency detector, SKY130, 1.2 V (OPCRAB issue 3)
* Two resettable rising-edge D=1 flip-flops (static NAND latches) and a shared
* reset NAND whose inputs are the flip-flop outputs delayed by two slow
* inverters each: that delay sets the minimum UP/DN pulse at zero phase error
* (~0.5 ns, paper Sec. III.b).  Devices (see README): logic nfet/pfet_01v8 at
* L=0.15 (fast loop: the bare reset loop is 0.05-0.2 ns); the reset-delay
* inverters 01v8_lvt at L=0.35 (their delay spreads least over corners and
* stays short at 1.1 V ss -40 C).
*   ref rising -> up high; div rising -> dn high; both high -> reset.
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt pfd_buf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
* slow inverter for the reset delay (lvt, minimum width)
.subckt pfd_dly a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends
* NAND2, small (non-critical latch gates)
.subckt pfd_nand2s a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* NAND2, skewed strong pull-up (qb: rises inside the reset loop)
.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* NAND2, skewed strong pull-down (flip-flop output q, reset driver): only
* their falling edges lie inside the reset loop that sets the pulse width
.subckt pfd_nand2x a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.ends
.subckt pfd_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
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
xq  sbq qb q vdd vss pfd_nand2x
xqb q rstb qb vdd vss pfd_nand2
.ends
.subckt pfd vdd vss ref div up dn
xfu ref rstb qu vdd vss pfd_dff
xfd div rstb qd vdd vss pfd_dff
* reset delay: two slow inverters per side
xdu1 qu qu1 vdd vss pfd_dly
xdu2 qu1 qud vdd vss pfd_dly
xdd1 qd qd1 vdd vss pfd_dly
xdd2 qd1 qdd vdd vss pfd_dly
xrst qud qdd rstb vdd vss pfd_nand2x
* output buffers
xou1 qu upb vdd vss pfd_inv
xou2 upb up vdd vss pfd_buf
xod1 qd dnb vdd vss pfd_inv
xod2 dnb dn vdd vss pfd_buf
.ends
