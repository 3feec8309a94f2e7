#!/usr/bin/env tclsh
# make release: copy the deliverable views of the block to build/release/
# (GDS, LEF, extracted netlist, datasheet, Verilog-A model).  Refuses, with
# the list printed, while spec/unmet.tcl holds a row, and unless the results
# come from a complete `make check` with no failure (build/results/run.info).
#   tclsh tools/release.tcl ?-unmet FILE? ?-info FILE? ?-out DIR?
# (-unmet and -info: another list or run record, for the tests)
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {m {rc 2}} { puts stderr "release: $m"; exit $rc }
set unmet [file join $root spec unmet.tcl]; set out [file join $root build release]
set info [file join $root build results run.info]
foreach {k v} $argv {
    switch -- $k {
        -unmet { set unmet $v } -info { set info $v } -out { set out $v }
        default { die "unknown option '$k' (-unmet -info -out)" }
    }
}
if {[catch {exec tclsh [file join $root tools check_spec.tcl] -listreport 1 -unmet $unmet 2>@1} rep opts]} {
    if {[lindex [dict get $opts -errorcode] 2] == 2} { die [lindex [split $rep \n] 0] }
}
if {![regexp {: (\d+) row\(s\)} $rep -> n]} { die "cannot read the list of unmet figures" }
if {$n > 0} {
    puts [regsub {\nchild process exited abnormally$} $rep ""]
    die "refused: $n figure(s) not yet met (spec/unmet.tcl); no release while the list holds a row" 1
}
if {![file exists $info]} { die "no build/results/run.info: run a complete 'make check' first" 1 }
set f [open $info]; set ri [read $f]; close $f
if {[dict get $ri filter] ne "*" || [dict get $ri failed] != 0} {
    die "build/results/run.info is not a complete, clean make check (filter [dict get $ri filter], failed [dict get $ri failed])" 1
}
set views [list \
    [file join $root build layout opcrab opcrab.gds] \
    [file join $root build layout opcrab opcrab.lef] \
    [file join $root build layout opcrab opcrab_pex.spice] \
    [file join $root docs datasheet.md] \
    [file join $root models opcrab.va]]
foreach v $views { if {![file exists $v]} { die "missing $v (run 'make check' and 'make datasheet')" 1 } }
file delete -force $out; file mkdir $out
foreach v $views { file copy $v $out }
puts "release: [llength $views] views of commit [dict get $ri commit] in $out"
