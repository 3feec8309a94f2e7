* opcrab wiring budget (bench-only overlay, view sch+wire; tools/wires.tcl).
* Top-level nets of the timing path.  Today's engine extraction (cells/shoji/
* README.md): up/upb +27/42 fF, dn/dnb +57/43 fF through met2 channels and
* met3 trunks.  Issue 12 puts each chain beside the drivers it feeds, its
* two outputs on equal short li1/met1 (~15 um: ~2.5 fF with contacts), and
* the PFD's outputs to the chain inputs on met1.
*@wires opcrab
cw_up_p up_p vss 3f
cw_dn_p dn_p vss 3f
cw_up   up   vss 3f
cw_upb  upb  vss 3f
cw_dn   dn   vss 3f
cw_dnb  dnb  vss 3f
