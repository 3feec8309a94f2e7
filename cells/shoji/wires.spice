* shoji wiring budget (bench-only overlay, view sch+wire; tools/wires.tcl).
* Inside a chain: one li1 hop between abutted inverters, plus the shared
* drain diffusion.  Today's extraction: a1 6.1, b1 6.9, b2 5.9 fF (engine
* channel tracks); a chain sized for skew in schematic moves 8-22 ps per fF
* on these nodes with the old stages (cells/shoji/README.md).
*@wires shoji
cw_a1 a1 vss 1.5f
cw_b1 b1 vss 1.5f
cw_b2 b2 vss 1.5f
