* pfd -- tri-state phase-frequency detector, SKY130, 1.2 V (OPCRAB issue 3)
* Two resettable rising-edge D=1 flip-flops (static NAND latches) and a reset
* path: rsn = NAND(qu,qd) discharges the gate of an NMOS capacitor (rc)
* through a poly resistor; rcd = not rc (P-heavy inverter, switches early on
* the falling ramp) pulls both flip-flop outputs q low directly (one NMOS on
* each q), and rstb = NAND(rcd, not rsn) clears the latches.  The RC sets the
* minimum UP/DN pulse at zero phase error (~0.5 ns, paper Sec. III.b); the
* poly resistor does not move with the MOS corner and the deliberate C
* (~35 fF gate) dwarfs the wiring on rc, so the pulse spreads less over
* corners and moves less after extraction than a gate-delay chain.  Only
* three gates lie in the reset loop besides the RC (reset NAND, rcd
* inverter, q pull-down).
* Logic: nfet/pfet_01v8, L = 0.15; latch gates >= 0.84 um (0.42 um latch
* gates lost the reset race against coupling capacitance post-layout).
*   ref rising -> up high; div rising -> dn high; both high -> reset.
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
* N-heavy inverter (low threshold): rsl = not rsn.  The low threshold keeps
* rsl low, hence rstb high, near mid-supply: the DC operating point of the
* reset loop (an odd loop: all its nodes near mid-supply) then leaves the
* latches working, and the first clock edge resolves it (with a symmetric
* inverter the PFD sat there for 2.5 ns at sf and missed the first edge)
.subckt pfd_invs a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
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
* NAND2, latch gates and qb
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
xpr t r vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xpa y a t vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xpb y b t vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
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
.subckt pfd_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
* resettable rising-edge D=1 flip-flop: q rises on clk rising.  rcd high
* pulls q low directly (xq); rstb low clears the master x and sets sbq and
* qb high; x and qb hold q low once rcd has fallen again.
.subckt pfd_dff clk rcd rstb q vdd vss
xi  clk clkb vdd vss pfd_inv
xsx clkb rstb sbx vdd vss pfd_nand2s
xx  sbx xb x vdd vss pfd_nand2s
xxb x rstb xb vdd vss pfd_nand2s
xsq clk x rstb sbq vdd vss pfd_nand3
xq  sbq qb rcd q vdd vss pfd_aoi
xqb q rstb qb vdd vss pfd_nand2s
.ends
* reset logic after the delay: rcd = not rc is the delayed reset (q
* pull-downs; released when rc has risen again, one RC after q fell);
* rstb = NAND(rcd, rsl) is asserted with rcd and released as soon as q has
* fallen (rsn high, rsl low), so the master latches are free again at once.
.subckt pfd_rlog rc a rcd rstb vdd vss
xid rc rcd vdd vss pfd_invd
xil a rsl vdd vss pfd_invs
xib rcd rsl rstb vdd vss pfd_nand2x
.ends
* reset delay: the reset NAND discharges the gate of an NMOS capacitor
* (inverted while rc falls through the logic threshold) through a poly
* resistor.
.subckt pfd_rcd a rcd rstb vdd vss
xr a rc vss sky130_fd_pr__res_high_po_0p35 l=4.0
xc vss rc vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 m=2
xlg rc a rcd rstb vdd vss pfd_rlog
.ends
.subckt pfd vdd vss ref div up dn
xfu ref rcd rstb qu vdd vss pfd_dff
xrst qu qd rsn vdd vss pfd_nand2x
xdl rsn rcd rstb vdd vss pfd_rcd
xfd div rcd rstb qd vdd vss pfd_dff
* output buffers
xou1 qu upb vdd vss pfd_invo
xou2 upb up vdd vss pfd_buf
xod1 qd dnb vdd vss pfd_invo
xod2 dnb dn vdd vss pfd_buf
.ends
