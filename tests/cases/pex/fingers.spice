* Extracted-style netlist (ext2spice merge none): three parallel fingers of
* one NMOS, the shared drain/source areas assigned to single fingers as Magic
* does, one finger drawn source/drain swapped, suffixed numbers; plus a lone
* PMOS and a resistor that must pass through unchanged.
.subckt tcell vdd vss a y
X0 y a t vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=1.2k ps=0 w=3 l=0.15
X1 y a t vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=3 l=0.15
X2 t a y vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=3 l=0.15
X3 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X4 t vss vss sky130_fd_pr__res_high_po_0p35 l=2
C0 y vss 1.5f
.ends
