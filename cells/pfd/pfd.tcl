# Magic generator of the phase-frequency detector layout: built from cells/pfd/pfd.spice by
# the OPCRAB layout engine (tools/lay/engine.tcl), so it tracks schematic
# changes.  Digital cell (tools/lay/config.tcl): no matching; rows by kind,
# each in a guard ring.  Run by tools/layout.tcl
# (env LAY_ROOT LAY_OUT LAY_FAULT).
source $env(LAY_ROOT)/tools/lay/engine.tcl
eng::build pfd $env(LAY_ROOT)/cells/pfd/pfd.spice -out $env(LAY_OUT) -fault $env(LAY_FAULT)
