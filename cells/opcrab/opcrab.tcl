# Magic generator of the whole OPCRAB block (pfd, two Shoji chains, charge
# pump, bias), laid out flat from the combined schematic (env LAY_SPICE:
# tools/layout.tcl concatenates cells/{pfd,shoji,cp,bias}/*.spice and
# cells/opcrab/opcrab.spice) by the OPCRAB layout engine
# (tools/lay/engine.tcl).  The digital part (pfd, shoji: tools/lay/config.tcl)
# and the analog part (cp, bias) each sit in their own section ring; matched
# groups keep their common-centroid lines, dummies and rings; vdd/vss run on
# wide tracks and several 1.6 um met3 straps; the bias straps (bias -> pump
# currents iqp_*, ism_*, isrc_*, and the bias pin) run on 1.0 um met3 trunks.
# Pins vdd vss ref div cpout bias
# (schematic order) are met3 at the top edge.  The timing nets up_p dn_p up
# upb dn dnb carry plain met2 labels (not pins) so that LVS and PEX keep
# their names for the block benches (bench/block_skew.spice).  Run by
# tools/layout.tcl (env LAY_ROOT LAY_OUT LAY_FAULT LAY_SPICE).
source $env(LAY_ROOT)/tools/lay/engine.tcl
set spice [expr {[info exists env(LAY_SPICE)] && $env(LAY_SPICE) ne "" ? $env(LAY_SPICE) : "$env(LAY_ROOT)/cells/opcrab/opcrab.spice"}]
# -aspect 3.1 (engine default 2.5): with the lvt PFD and the switch drivers
# (issue 11) the 2.5 cap pushed the plan to 100 x 251 um = 0.0252 mm2 against
# 88 x 270 um = 0.0238 mm2 at 3.1 (the area row's limit is 0.025 mm2)
eng::build opcrab $spice -out $env(LAY_OUT) -fault $env(LAY_FAULT) -aspect 3.1 \
    -straps {iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn bias} \
    -labels {up_p dn_p up upb dn dnb}
