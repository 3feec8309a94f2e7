* shoji -- delay-balanced complementary clock (Shoji, JSSC 1986), OPCRAB issue 3
* in -> 2 inverters -> out ; in -> 3 inverters -> outb.  lvt family:
* nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35 (pfet_01v8 is too weak at
* ss 1.1 V -40 C).  Load: one lvt switch-driver inverter of the pump per
* output (cells/cp/cp.spice XWU*/XWB*/XWD*/XWE*, ~1.85 um2 gate each).
* Sizing: output stages A2 and B3 both strong against the load (so the
* 3 fF output wiring and the 1.5 fF internal wiring move both paths alike),
* N-terms / P-terms matched per edge as first cut, then all ten widths
* trimmed by a minimax Gauss-Newton on block_skew over hard corners
* (ss/ff/sf/fs extremes, tt), schematic and wire views.
.subckt shoji vdd vss in out outb
xa1p a1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.31 l=0.35
xa1n a1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15
xa2p out a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.11 l=0.35
xa2n out a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.13 l=0.15
xb1p b1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.73 l=0.35
xb1n b1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.52 l=0.15
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.99 l=0.35
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.22 l=0.15
xb3p outb b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.49 l=0.35
xb3n outb b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.96 l=0.15
.ends
