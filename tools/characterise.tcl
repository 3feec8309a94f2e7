#!/usr/bin/env tclsh
# Run every bench in bench/ (except selftest) over a corner set, then print
# the specification table.  Usage: characterise.tcl typ|short|full
# Exit 1 when a row fails that is not on spec/unmet.tcl (a bench that leaves
# no figure fails its row in the checker), 2 on bad input.
set root [file normalize [file join [file dirname [info script]] ..]]
set set [expr {[llength $argv] ? [lindex $argv 0] : "typ"}]
source [file join $root tools corners.tcl]
if {[catch {corners::set_of $set} m]} { puts stderr "characterise: $m"; exit 2 }
proc step {args} {
    if {[catch {exec {*}$args >@stdout 2>@stderr}]} { puts "characterise: step failed: [lrange $args 1 end]" }
}
step tclsh [file join $root analysis loop.tcl]
foreach f [lsort [glob -nocomplain [file join $root bench *.spice]]] {
    set b [file rootname [file tail $f]]
    if {$b in {selftest}} continue
    if {[string match va_* $b] && ![info exists fitted]} {
        set fitted 1
        step tclsh [file join $root tools fit_va.tcl]
    }
    step tclsh [file join $root tools run_bench.tcl] $b $set
}
# the pump noise bench feeds the phase-noise figures: print them again
step tclsh [file join $root analysis loop.tcl]
step tclsh [file join $root tools plots.tcl]
# the area row comes from the layout of the top (about 2 min; `make layout`
# does every cell); lay it out if it has not been
if {![file exists [file join $root build results layout layout.res]]} {
    puts "characterise: laying out the top cell for the area row (tools/layout.tcl opcrab)"
    step tclsh [file join $root tools layout.tcl] opcrab
}
puts ""
set rc [catch {exec tclsh [file join $root tools check_spec.tcl] >@stdout 2>@stderr}]
exit [expr {$rc ? 1 : 0}]
