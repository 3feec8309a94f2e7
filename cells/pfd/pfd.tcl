# Magic generator of the phase-frequency detector layout: built from the
# schematic (env LAY_SPICE, default cells/pfd/pfd.spice) by the OPCRAB layout
# engine (tools/lay/engine.tcl), so it tracks schematic changes.
# Digital cell (tools/lay/config.tcl): N and P devices in line pairs (shared
# n-well with its n+ tie ring per P line, p+ tap bar under each N line), one
# p+ section ring around the whole group; no matching.
# Run by tools/layout.tcl (env LAY_ROOT LAY_OUT LAY_FAULT).
source $env(LAY_ROOT)/tools/lay/engine.tcl
set spice [expr {[info exists env(LAY_SPICE)] && $env(LAY_SPICE) ne "" ? $env(LAY_SPICE) : "$env(LAY_ROOT)/cells/pfd/pfd.spice"}]
eng::build pfd $spice -out $env(LAY_OUT) -fault $env(LAY_FAULT)
