# Magic generator of the charge pump layout: built from the
# schematic (env LAY_SPICE, default cells/cp/cp.spice) by the OPCRAB layout
# engine (tools/lay/engine.tcl), so it tracks schematic changes.
# Matched groups (mirrors, steering pairs, tails) get common-centroid lines
# with dummy gates and their own guard ring; the rest share rings by kind.
# Run by tools/layout.tcl (env LAY_ROOT LAY_OUT LAY_FAULT).
source $env(LAY_ROOT)/tools/lay/engine.tcl
set spice [expr {[info exists env(LAY_SPICE)] && $env(LAY_SPICE) ne "" ? $env(LAY_SPICE) : "$env(LAY_ROOT)/cells/cp/cp.spice"}]
eng::build cp $spice -out $env(LAY_OUT) -fault $env(LAY_FAULT)
