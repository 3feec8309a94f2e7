* shoji -- delay-balanced complementary clock (Shoji, JSSC 1986), OPCRAB issue 3
* in -> 2 inverters -> out ; in -> 3 inverters -> outb.  nfet/pfet_01v8,
* L = 0.15, P = 2 N except the first stage of the 2-chain (sized to null the
* skew).  Sizing rule (first order, every stage P = r N, load CL = k NL):
*   N-terms and P-terms of each edge are matched separately, so the skew does
*   not depend on the N/P strength ratio (process):
*   NA2 * NB3 = NL * NB2   and   NA2/NA1 = NB2/NB1 + NL/NB3 + gamma
* then NA1 trimmed in simulation (tt) and checked at the corners (README).
* Designed for CL ~ 20 fF per output (the pump's input-pair gates).
.subckt shoji vdd vss in out outb
* 2-inverter chain -> out
xa1p a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
xa1n a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
xa2p out a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
xa2n out a1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
* 3-inverter chain -> outb
xb1p b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xb1n b1 in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xb3p outb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
xb3n outb b2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
.ends
