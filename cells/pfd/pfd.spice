* pfd -- tri-state phase-frequency detector, SKY130, 1.2 V (OPCRAB issue 3)
* Two rising-edge D=1 flip-flops and an RC reset delay.
*   ref rising -> up high; div rising -> dn high; both high -> reset.
* Reset: r = NOR(qbu, qbd) (= qu and qd, taken from the flip-flops' own qb
* inverters, so the reset gate's kickback lands on qb, never on q, whose
* rise starts the output pulse); r charges rc (the gate of an NMOS capacitor)
* through a res_high_po poly resistor; rc drives the reset input of both
* q gates directly (AOI: pull-down plus a series pull-up), so the delay that
* sets the minimum UP/DN pulse is the RC itself plus three gates (qb, NOR,
* q).  rstb = not r clears the master latches at the start of the reset
* (off the pulse path; q holds itself high through its qb pull-up until rc
* pulls it down).
* Flip-flop (5 gates): master x = NAND(clk, xb), xb = NAND(x, rstb);
* sbq = NAND(clk, x); slave q = not((sbq and qb) or rc), qb = not q.
* Logic: nfet/pfet_01v8, L = 0.15, every gate >= 0.84 um (wiring of the
* layout is 5..25 fF per net: the drives are sized for it).
* Status: candidate of 2026-12-16 17:40 (branch wt-pfd), NOT of record: it
* meets pfd_pulse in schematic (short) and post-layout (ext), but the pump's
* dead-zone row fails at ss_1v1_125 (19 %): its pulse there (0.54 ns) is
* too short for the pump (cells/pfd/README.md).
* Loop sizing: the engine's wiring is ~15 fF on every net whatever the
* placement, so the loop gates are large (AOI reset N 8, qb N 6, NOR P 6+6
* per input, output inverter 3/2, buffer 6/3); the delay is R = res_high_po
* L 1 um into ~17 fF of MOS gate plus the two AOI reset gates (~45 fF).
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
.ends
* qb inverter: strong pull-down (qb falling starts the reset)
.subckt pfd_invq a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15
.ends
.subckt pfd_buf a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
.ends
* NAND2, master latch gates
.subckt pfd_nand2s a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
* NAND2 for sbq (clk and x): strong pull-down, sets q
.subckt pfd_nand2f a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.ends
* q = not((a and b) or r): slave q gate with the reset r as a pull-down and a
* series pull-up (reset does not fight the latch)
.subckt pfd_aoi a b r y vdd vss
xpr t r vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
xpa y a t vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
xpb y b t vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xna y a m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xnr y r vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15
.ends
* reset NOR: strong series pull-up (its rising edge starts the RC)
.subckt pfd_nor2 a b y vdd vss
xpa t a vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
xpb y b t vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
xpc u b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
xpd y a u vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends
* rstb driver: N-heavy (low threshold), so that a mid-level r (the odd reset
* loop's DC point, or its slow escape from it with both clocks high) clears
* the masters and the loop resolves (freqdet at ff lost the first div edge
* with a balanced 2/3 inverter); rstb runs to both master latches
.subckt pfd_invr a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
.ends
.subckt pfd vdd vss ref div up dn
* gates in layout order (one row, cells/pfd/pfd.tcl -digrows 1): UP master
* and sbq, UP output buffer, UP q gate and qb, reset NOR, RC, rstb, then the
* DN side mirrored, so that the loop nets (q, qb, r, rc) join neighbours.
* UP flip-flop: x = NAND(ref, xb), xb = NAND(x, rstb), sbq = NAND(ref, x),
* q = not((sbq and qb) or rc), qb = not q.
xxu  ref xbu xu vdd vss pfd_nand2s
xxbu xu rstb xbu vdd vss pfd_nand2s
xsqu ref xu sbqu vdd vss pfd_nand2f
xou2 upb up vdd vss pfd_buf
xou1 qu upb vdd vss pfd_inv
xqu  sbqu qbu rc qu vdd vss pfd_aoi
xqbu qu qbu vdd vss pfd_invq
xnr qbu qbd r vdd vss pfd_nor2
xr r rc vss sky130_fd_pr__res_high_po_0p35 l=1.0
xc vss rc vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 m=2
xrb r rstb vdd vss pfd_invr
xqbd qd qbd vdd vss pfd_invq
xqd  sbqd qbd rc qd vdd vss pfd_aoi
xod1 qd dnb vdd vss pfd_inv
xod2 dnb dn vdd vss pfd_buf
xsqd div xd sbqd vdd vss pfd_nand2f
xxbd xd rstb xbd vdd vss pfd_nand2s
xxd  div xbd xd vdd vss pfd_nand2s
.ends
