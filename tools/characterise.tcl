#!/usr/bin/env tclsh
# Run every bench in bench/ (except selftest) over a corner set, then print
# the specification table.  Usage: characterise.tcl typ|short|full
set root [file normalize [file join [file dirname [info script]] ..]]
set set [expr {[llength $argv] ? [lindex $argv 0] : "typ"}]
exec tclsh [file join $root analysis loop.tcl] >@stdout 2>@stderr
foreach f [lsort [glob -nocomplain [file join $root bench *.spice]]] {
    set b [file rootname [file tail $f]]
    if {$b in {selftest}} continue
    if {[string match va_* $b] && ![info exists fitted]} {
        set fitted 1
        catch {exec tclsh [file join $root tools fit_va.tcl]} m; puts $m
    }
    catch {exec tclsh [file join $root tools run_bench.tcl] $b $set >@stdout 2>@stderr}
}
# the pump noise bench feeds the phase-noise figures: print them again
exec tclsh [file join $root analysis loop.tcl] >@stdout 2>@stderr
exec tclsh [file join $root tools plots.tcl] >@stdout 2>@stderr
# the area row comes from the layout of the top (about 2 min; `make layout`
# does every cell); lay it out if it has not been
if {![file exists [file join $root build results layout layout.res]]} {
    puts "characterise: laying out the top cell for the area row (tools/layout.tcl opcrab)"
    catch {exec tclsh [file join $root tools layout.tcl] opcrab >@stdout 2>@stderr}
}
puts ""
catch {exec tclsh [file join $root tools check_spec.tcl] >@stdout 2>@stderr}
