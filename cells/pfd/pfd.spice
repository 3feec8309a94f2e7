* pfd -- tri-state phase-frequency detector, SKY130, 1.2 V (OPCRAB issue 3)
* Two rising-edge D=1 flip-flops and a reset path: rsn = NAND(qu,qd)
* discharges the gate of an NMOS capacitor (rc) through a poly resistor;
* rcd = not rc (P-heavy inverter, switches early on the falling ramp) pulls
* both flip-flop outputs q low directly (AOI q gate), and rstb (rc buffered)
* clears the master latches.  The RC sets part of the minimum UP/DN pulse at
* zero phase error (~0.5 ns, paper Sec. III.b): the poly resistor does not
* move with the MOS corner and the deliberate C (~35 fF gate) is most of the
* capacitance on rc.  Only three gates lie in the reset loop besides the RC
* (reset NAND, rcd inverter, the q gate's reset pull-down).
* Flip-flop (5 gates): master x = NAND(clk, xb), xb = NAND(x, rstb) (x is
* armed while clk is low, cleared by rstb); sbq = NAND(clk, x); slave
* q = not((sbq and qb) or rcd), qb = not q.  rstb only reaches the xb gates.
* Logic: nfet/pfet_01v8, L = 0.15; latch gates >= 0.84 um (0.42 um latch
* gates lost the reset race against coupling capacitance post-layout).
*   ref rising -> up high; div rising -> dn high; both high -> reset.
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
* P-heavy inverter (high threshold) on the RC node
.subckt pfd_invd a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
* small first output inverter (light load on q)
.subckt pfd_invo a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt pfd_buf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends
* NAND2, master latch gates
.subckt pfd_nand2s a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
* flip-flop output q = not((a and b) or r): the q NAND of the slave latch
* with the reset r (rcd) added as a pull-down and as a series pull-up, so
* reset pulls q low without fighting the latch (a fight made the leading
* flip-flop, whose latch had settled, reset 60 ps later than the lagging one)
.subckt pfd_aoi a b r y vdd vss
xpr t r vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
xpa y a t vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
xpb y b t vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnr y r vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
.ends
* NAND2, reset NAND: strong pull-down (its falling edge starts the delay)
.subckt pfd_nand2x a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.ends
* NAND2 for sbq (clk and x): strong pull-down, sets q
.subckt pfd_nand2f a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.ends
* resettable rising-edge D=1 flip-flop (see the header)
.subckt pfd_dff clk rcd rstb q vdd vss
xx  clk xb x vdd vss pfd_nand2s
xxb x rstb xb vdd vss pfd_nand2s
xsq clk x sbq vdd vss pfd_nand2f
xqb q qb vdd vss pfd_invo
xq  sbq qb rcd q vdd vss pfd_aoi
.ends
* the same flip-flop with its gates in reverse order (the layout engine
* places gates in netlist order: the DN flip-flop is the mirror image of the
* UP one, q next to the reset logic)
.subckt pfd_dffr clk rcd rstb q vdd vss
xq  sbq qb rcd q vdd vss pfd_aoi
xqb q qb vdd vss pfd_invo
xsq clk x sbq vdd vss pfd_nand2f
xxb x rstb xb vdd vss pfd_nand2s
xx  clk xb x vdd vss pfd_nand2s
.ends
* reset logic after the delay: rcd = not rc (high threshold) is the delayed
* reset of q; rstb = rc buffered through a mid-threshold inverter clears the
* masters: asserted a little after rcd (q is already being pulled low) and
* released earlier, when rc has risen to mid-supply again (released with rcd,
* the masters stayed cleared so long post-layout that a clock edge 1.5 ns
* after a reset was lost).  Pin a (rsn) is used only by the
* planted fault pfd_nodelay, which feeds the logic from rsn instead of rc.
.subckt pfd_rlog rc a rcd rstb vdd vss
xid rc rcd vdd vss pfd_invd
xic rc rcm vdd vss pfd_invo
xib rcm rstb vdd vss pfd_inv
.ends
.subckt pfd vdd vss ref div up dn
* instances in layout order (one gate row, cells/pfd/pfd.tcl): UP
* flip-flop (q on its right), UP output buffer, reset NAND, reset logic, DN
* output buffer, DN flip-flop mirrored (q on its left), so that qu, qd and
* rcd stay short; the reset delay (resistor and capacitor) at the end.
xfu ref rcd rstb qu vdd vss pfd_dff
xou1 qu upb vdd vss pfd_invo
xou2 upb up vdd vss pfd_buf
xrst qu qd rsn vdd vss pfd_nand2x
xlg rc rsn rcd rstb vdd vss pfd_rlog
xod2 dnb dn vdd vss pfd_buf
xod1 qd dnb vdd vss pfd_invo
xfd div rcd rstb qd vdd vss pfd_dffr
* reset delay: the reset NAND discharges the gate of an NMOS capacitor
* (inverted while rc falls through the logic threshold) through a poly
* resistor
xr rsn rc vss sky130_fd_pr__res_high_po_0p35 l=4.0
xc vss rc vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 m=2
.ends
