* pfd wiring budget (bench-only overlay, view sch+wire; tools/wires.tcl).
* Capacitance to vss per net that the compact layout (issue 12) commits to:
* wire plus the drain diffusion the schematic leaves out.  Today's engine
* extraction, for comparison (cells/pfd/README.md): latch and reset-loop nets
* 10-25 fF, rstb 37-41 fF, stack nodes 10-14 fF.  A layout with abutted gates
* and li1/met1 between neighbours: ~0.15 fF/um of li1 or met1 over 5-10 um,
* plus one or two contacts and ~0.5 fF of shared drain diffusion per net.
*@wires pfd_nand2s
cw_m    m    vss 0.5f
*@wires pfd_nand2
cw_m    m    vss 0.5f
*@wires pfd_nand2q
cw_m    m    vss 0.5f
*@wires pfd_nand2x
cw_m    m    vss 0.5f
*@wires pfd_nand3
* series-stack nodes: shared diffusion between abutted gates
cw_m1   m1   vss 0.5f
cw_m2   m2   vss 0.5f
*@wires pfd_dff
* latch and flip-flop nets: neighbouring gates
cw_clkb clkb vss 2f
cw_sbx  sbx  vss 2f
cw_x    x    vss 2f
cw_xb   xb   vss 2f
cw_sbq  sbq  vss 2f
cw_q    q    vss 2f
cw_qb   qb   vss 2f
*@wires pfd
* reset loop: the delay pairs beside their flip-flop; rstb spans both
cw_qu1  qu1  vss 2f
cw_qud  qud  vss 2f
cw_qd1  qd1  vss 2f
cw_qdd  qdd  vss 2f
* resistor end at the second delay inverter's gate
cw_qur  qur  vss 2f
cw_qdr  qdr  vss 2f
cw_rstb rstb vss 4f
cw_qu   qu   vss 3f
cw_qd   qd   vss 3f
cw_upb  upb  vss 2f
cw_dnb  dnb  vss 2f
