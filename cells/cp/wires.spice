* cp wiring budget (bench-only overlay, view sch+wire; tools/wires.tcl).
* The pump's timing logic (cp_logic), laid out as gates
* in a row beside the steering pairs (issue 12).  Today's engine extraction
* (cells/cp/README.md): dt ~25 fF, busy and dt ~11 fF each of coupling into
* vca.  The chain outputs up/upb/dn/dnb are top-level nets (cells/opcrab).
*@wires cp_logic
* the logic's gate-to-gate nets
cw_busy busy vss 2f
cw_sglb sglb vss 2f
cw_la1  la1  vss 1f
cw_dirtyb dirtyb vss 2f
cw_dirty  dirty  vss 3f
cw_ffb  ffb  vss 2f
cw_s1b  s1b  vss 2f
cw_s1   s1   vss 3f
cw_s2   s2   vss 3f
cw_se   se   vss 2f
cw_seb  seb  vss 2f
* the dirty timer's node (its own current sets the time: 4 uA into ~20 fF)
cw_dt   dt   vss 5f
*@wires cp
* switch gates: each driver sits at its pair; cp_logic taps the same net
cw_wu   wu   vss 4f
cw_wub  wub  vss 4f
cw_wd   wd   vss 4f
cw_wdb  wdb  vss 4f
