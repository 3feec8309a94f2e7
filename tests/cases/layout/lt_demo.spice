* OPCRAB layout flow test cell: an NMOS mirror from a bias pin, a PMOS
* mirror load and an output inverter.  Written for the layout tests.
.subckt lt_demo vdd vss bias out
XMB  bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 m=1
XMO  mid  bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 m=1
XMP1 mid  mid  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 m=1
XMP2 x    mid  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 m=1
XMN  x    bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 m=1
XI1P out  x    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=1
XI1N out  x    vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 m=1
.ends
