#!/usr/bin/env tclsh
# Stop early, with one actionable line, when a tool or the PDK is missing.
set bad 0
foreach t {ngspice magic netgen klayout tclsh} {
    if {[auto_execok $t] eq ""} { puts stderr "envcheck: '$t' not found on PATH; install it (see README, 'Requirements')"; set bad 1 }
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "envcheck: PDK_ROOT is not set; export PDK_ROOT=/opt/pdk (the directory holding sky130A)"; set bad 1
} elseif {![file exists $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice]} {
    puts stderr "envcheck: $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice missing; install sky130A under PDK_ROOT"; set bad 1
}
exit $bad
