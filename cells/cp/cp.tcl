# Magic generator of the charge pump layout: built from cells/cp/cp.spice by
# the OPCRAB layout engine (tools/lay/engine.tcl), so it tracks schematic
# changes.  Matched groups (mirrors, steering pairs, tails) get a row each,
# common-centroid with dummy gates and a guard ring.  Run by tools/layout.tcl
# (env LAY_ROOT LAY_OUT LAY_FAULT).
source $env(LAY_ROOT)/tools/lay/engine.tcl
eng::build cp $env(LAY_ROOT)/cells/cp/cp.spice -out $env(LAY_OUT) -fault $env(LAY_FAULT)
