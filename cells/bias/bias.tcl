# Magic generator of the bias network layout: built from the schematic
# (env LAY_SPICE, default cells/bias/bias.spice) by the OPCRAB layout engine
# (tools/lay/engine.tcl), so it tracks schematic changes.  Matched groups
# (core mirror, distribution copies) get common-centroid lines with dummy
# gates and their own guard ring; the poly resistor(s) are drawn by the kit
# generator at the netlist L.  Run by tools/layout.tcl (env LAY_ROOT
# LAY_OUT LAY_FAULT).
source $env(LAY_ROOT)/tools/lay/engine.tcl
set spice [expr {[info exists env(LAY_SPICE)] && $env(LAY_SPICE) ne "" ? $env(LAY_SPICE) : "$env(LAY_ROOT)/cells/bias/bias.spice"}]
eng::build bias $spice -out $env(LAY_OUT) -fault $env(LAY_FAULT)
