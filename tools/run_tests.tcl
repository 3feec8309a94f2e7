#!/usr/bin/env tclsh
# OPCRAB test runner.  Sources tests/*.test.tcl in name order; each registers
# tests with `test NAME BODY` (BODY passes if it raises no error).  Prints
# progress per test and ends with "N passed, N failed".
#   tclsh tools/run_tests.tcl ?GLOB?      run only tests whose name matches
#   tclsh tools/run_tests.tcl -dir D ?GLOB?   tests from D/*.test.tcl instead
#                                         (tests/signoff: make postlayout)
set root [file normalize [file join [file dirname [info script]] ..]]
set ::root $root
set tdir [file join $root tests]
if {[lindex $argv 0] eq "-dir"} {
    set tdir [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end]
    if {![file isdirectory $tdir]} { puts stderr "run_tests: no test directory $tdir"; exit 2 }
}
set filter [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set ::tests {}
proc test {name body} { lappend ::tests [list $name $body [info script]] }

# ---- helpers available to test bodies ----
# run a command; returns {rc output}; output is logged to build/tests/
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    append ::log "\$ $args\n$out\n(rc $rc)\n"
    return [list $rc $out]
}
proc tcl {script args} { run tclsh [file join $::root $script] {*}$args }
proc must {args} {
    lassign [run {*}$args] rc out
    if {$rc} { error "command failed (rc $rc): $args\n[join [lrange [split $out \n] end-15 end] \n]" }
    return $out
}
proc mustfail {args} {
    lassign [run {*}$args] rc out
    if {!$rc} { error "command passed but must fail: $args" }
    return $out
}
# run a bench over corners (extra run_bench options allowed)
proc bench {name args} { must tclsh [file join $::root tools run_bench.tcl] $name {*}$args }
proc spec_pass {rows args} {
    must tclsh [file join $::root tools check_spec.tcl] -rows [join $rows ,] {*}$args
}
# a planted fault: the named rows must FAIL (exit 1, not a bad-input 2)
proc spec_fail {rows args} {
    lassign [run tclsh [file join $::root tools check_spec.tcl] -rows [join $rows ,] {*}$args] rc out
    if {$rc != 1} { error "spec check of {$rows} must FAIL (rc 1), got rc $rc\n$out" }
    return $out
}
# results of a bench at one corner as a dict (build/results/BENCH/CORNER.res
# unless DIR); a missing file is an error naming it
proc resdict {bench corner {dir ""}} {
    if {$dir eq ""} { set dir [file join $::root build results] }
    set fn [file join $dir $bench $corner.res]
    if {![file exists $fn]} { error "no result $fn" }
    set f [open $fn]; set d {}
    foreach l [split [read $f] \n] { if {[llength $l] == 2} { dict set d {*}$l } }
    close $f
    return $d
}
proc assert {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} { error "assertion failed: $cond $msg" }
}

foreach f [lsort [glob -nocomplain [file join $tdir *.test.tcl]]] { source $f }
# A full run starts from no results, so a stale figure can never pass or fail
# a row (a subset run keeps them: it may rely on earlier benches).
if {$filter eq "*" && $tdir eq [file join $root tests]} { file delete -force [file join $root build results] [file join $root build run] }
file mkdir [file join $root build tests]
set np 0; set nf 0; set failed {}; set t0 [clock seconds]; set i 0
set sel {}
foreach t $::tests { if {[string match $filter [lindex $t 0]]} { lappend sel $t } }
foreach t $sel {
    lassign $t name body src
    incr i
    set ::log ""
    set t1 [clock milliseconds]
    puts -nonewline [format "\[%2d/%2d\] %-44s " $i [llength $sel] $name]; flush stdout
    set rc [catch {uplevel #0 $body} err]
    set dt [expr {([clock milliseconds]-$t1)/1000.0}]
    set lf [open [file join $root build tests $name.log] w]; puts $lf $::log; if {$rc} { puts $lf "ERROR: $err" }; close $lf
    if {$rc} {
        incr nf; lappend failed $name
        puts [format "FAIL %6.1fs" $dt]
        puts "      [join [split $err \n] "\n      "]"
    } else {
        incr np
        puts [format "ok   %6.1fs" $dt]
    }
}
puts "total time [expr {[clock seconds]-$t0}] s"
if {[llength $failed]} { puts "failed: $failed" }
puts "$np passed, $nf failed"
exit [expr {$nf ? 1 : 0}]
