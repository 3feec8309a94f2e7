#!/usr/bin/env tclsh
# OPCRAB test runner.  Sources tests/*.test.tcl in name order; each registers
# tests with `test NAME BODY` (BODY passes if it raises no error).  Prints
# progress per test and ends with "N passed, N failed".
#   tclsh tools/run_tests.tcl ?GLOB?      run only tests whose name matches
# Every run ends with the list of unmet figures (spec/unmet.tcl), each with
# this run's figure, and writes build/results/run.info (commit, filter and
# counts: `make datasheet` names its source, `make release` needs a clean
# complete run).
set root [file normalize [file join [file dirname [info script]] ..]]
set ::root $root
set tdir [file join $root tests]
set filter [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set ::tests {}
proc test {name body} { lappend ::tests [list $name $body [info script]] }
# the cost of the run (tools/cost.tcl): every deck into build/cost/decks.tsv,
# every test and background job into build/cost/tests.tsv
source [file join $root tools cost.tcl]
source [file join $root tools group.tcl]
set ::env(OPCRAB_COST) [file join $root build cost decks.tsv]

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
# (a dot per finished deck: the long pools show progress)
# run a run_bench command: {rc output}, a dot per finished corner meanwhile
proc run_pool {cmd} {
    set ch [open |[concat $cmd [list 2>@1]] r]
    set out ""
    while {[gets $ch l] >= 0} {
        append out $l \n
        if {[regexp {^\s+\[\d+/\d+ } $l]} { puts -nonewline .; flush stdout }
    }
    list [catch {close $ch}] $out
}
proc bench {name args} {
    set cmd [list tclsh [file join $::root tools run_bench.tcl] $name {*}$args]
    lassign [run_pool $cmd] rc out
    append ::log "\$ $cmd\n${out}(rc $rc)\n"
    if {$rc} { error "command failed: $cmd\n[join [lrange [split $out \n] end-15 end] \n]" }
    return $out
}
# ---- the simulation batch: every bench request of the selected tests in one
# pool of decks (tools/run_bench.tcl), like the layout batch of
# tests/40_layout: no core idles while one test's few long decks finish, and
# the long lock deck is one deck of the pool, not a process beside it.
#   simjob TEST -cost S REQUEST...
#                            register a run_bench request (a bench list,
#                            corners, -fault/-view/-out) for test TEST; S is
#                            about the CPU seconds of one of its decks: the
#                            pool starts the longest decks first
#   sim TEST                 run the batch once (the first test that needs
#                            it; pex requests run the layout batch first),
#                            then fail if any of TEST's corners left no result
set ::simjobs {}; set ::sim_out ""; set ::sim_rc 0
proc simjob {test args} {
    if {[lindex $args 0] ne "-cost" || ![string is double -strict [lindex $args 1]]} { error "simjob $test: -cost SECONDS first" }
    lappend ::simjobs [list $test [lrange $args 2 end] [lindex $args 1]]
}
# a batch run inside some test, counted as its own item of the cost table:
# the script's result is the item's status
set ::sidecpu 0.0
proc cost_item {name script} {
    set t1 [clock milliseconds]
    set c0 [tcl::mathop::+ {*}[cost::proc_cpu]]
    set st [uplevel 1 $script]
    set cpu [expr {[tcl::mathop::+ {*}[cost::proc_cpu]] - $c0}]
    set ::sidecpu [expr {$::sidecpu + $cpu}]
    lappend ::costrows [list $name [format %.1f $cpu] [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] $st]
    return $st
}
proc sim_batch {} {
    if {[info exists ::sim_ran]} return
    set ::sim_ran 1
    set flt [expr {[info exists ::filter] ? $::filter : "*"}]
    set cmd [list tclsh [file join $::root tools run_bench.tcl]]
    set sel {}; set pex 0
    foreach j [lsort -real -decreasing -index 2 $::simjobs] {
        lassign $j test req
        if {![string match $flt $test]} continue
        lappend sel $j
        if {[llength $sel] > 1} { lappend cmd + }
        lappend cmd {*}$req -label $test
        if {[regexp {(^| )-view \S*pex} $req]} { set pex 1 }
    }
    set ::sim_out ""; set ::sim_rc 0
    if {![llength $sel]} return
    # the extracted netlists first (their layout runs, as the layout tests ask)
    if {$pex && [llength [info procs layout_batch]]} { layout_batch }
    # its own item in the cost table (the test that started it is charged
    # only for the rest)
    cost_item "simulation batch" {
        lassign [run_pool $cmd] ::sim_rc ::sim_out
        expr {$::sim_rc ? "FAIL" : "ok"}
    }
    set f [open [file join $::root build tests simulation_batch.log] w]; puts $f "\$ $cmd\n${::sim_out}(rc $::sim_rc)"; close $f
}
proc sim {test} {
    if {[lsearch -exact -index 0 $::simjobs $test] < 0} { error "test $test registered no simulation (simjob)" }
    sim_batch
    # a bad request stops the whole batch before any deck, a crash in the
    # middle leaves it without its last line: every test fails
    if {![regexp {\nrun_bench: done, \d+ corner\(s\), \d+ without results\n$} "\n$::sim_out"]} {
        error "simulation batch did not finish (rc $::sim_rc):\n[join [lrange [split [string trim $::sim_out] \n] end-5 end] \n]"
    }
    # the test's corners: the lines of its requests (-label TEST)
    set mine ""; set bad {}
    foreach l [split $::sim_out \n] {
        if {[regexp {^\s+\[\d+/\d+\s+[\d.]+s\]\s+(\S+)\s+(\S+)\s+(.*) <(\S+)>$} $l -> r c what lab] && $lab eq $test} {
            append mine $l \n
            if {[string match "NO RESULTS*" $what]} { lappend bad "$r $c" }
        }
    }
    if {$mine eq ""} { error "the simulation batch ran nothing for $test" }
    append ::log "\$ simulation batch, corners of $test:\n$mine"
    if {[llength $bad]} { error "no results from [join $bad {, }] (build/tests/simulation_batch.log)" }
    return $mine
}
# rows must PASS, or be UNMET as spec/unmet.tcl lists them (printed)
proc spec_pass {rows args} {
    set out [must tclsh [file join $::root tools check_spec.tcl] -rows [join $rows ,] {*}$args]
    set un {}
    foreach l [split $out \n] { if {[regexp {^(\S+) .* UNMET} $l]} { lappend un "      [regsub -all { {2,}} $l { }]" } }
    if {[llength $un]} { puts "\n[join $un \n]" }
    return $out
}
# a planted fault: the named rows must FAIL (exit 1, not a bad-input 2), on
# their own: the list of unmet figures does not apply
proc spec_fail {rows args} {
    lassign [run tclsh [file join $::root tools check_spec.tcl] -rows [join $rows ,] -unmet none {*}$args] rc out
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
if {$filter eq "*"} { file delete -force [file join $root build results] [file join $root build run] }
file mkdir [file join $root build tests]
# the cost ledgers describe this run alone (make profile prints them)
file delete -force [file join $root build cost]
file mkdir [file join $root build cost]
close [open [file join $root build cost decks.tsv] w]
set ::costrows {}
set np 0; set nf 0; set failed {}; set t0 [clock seconds]; set i 0
set sel {}
foreach t $::tests { if {[string match $filter [lindex $t 0]]} { lappend sel $t } }
foreach t $sel {
    lassign $t name body src
    incr i
    set ::log ""
    set t1 [clock milliseconds]
    puts -nonewline [format "\[%2d/%2d\] %-44s " $i [llength $sel] $name]; flush stdout
    set ::env(OPCRAB_TEST) $name
    set side0 $::sidecpu
    set c0 [tcl::mathop::+ {*}[cost::proc_cpu]]
    set rc [catch {uplevel #0 $body} err]
    # less the background jobs reaped and the batches run meanwhile
    set cpu [expr {[tcl::mathop::+ {*}[cost::proc_cpu]] - $c0 - ($::sidecpu - $side0)}]
    set dt [expr {([clock milliseconds]-$t1)/1000.0}]
    lappend ::costrows [list $name [format %.1f $cpu] [format %.1f $dt] [expr {$rc ? "FAIL" : "ok"}]]
    set lf [open [file join $root build tests $name.log] w]; puts $lf $::log; if {$rc} { puts $lf "ERROR: $err" }; close $lf
    if {$rc} {
        incr nf; lappend failed $name
        puts [format "FAIL %6.1fs %7.1f cpu-s" $dt $cpu]
        puts "      [join [split $err \n] "\n      "]"
    } else {
        incr np
        puts [format "ok   %6.1fs %7.1f cpu-s" $dt $cpu]
    }
}
set dt [expr {[clock seconds]-$t0}]
set f [open [file join $root build cost tests.tsv] w]
foreach r $::costrows { puts $f [join $r \t] }
close $f
lassign [cost::sum $::costrows 1] cputot -
puts [format "total time %d s, %.0f CPU-seconds (make profile: the table)" $dt $cputot]
puts "largest: [join [lmap p [cost::largest [lmap r $::costrows {lrange $r 0 1}] 5] {format {%s %.0f s} {*}$p}] {, }]"
if {[llength $failed]} { puts "failed: $failed" }
# the one list of unmet figures, each entry with what this run measured
lassign [run tclsh [file join $root tools check_spec.tcl] -listreport 1] rc out
puts [string trimright [regsub {\nchild process exited abnormally$} $out ""]]
# what the datasheet names as its source (tools/datasheet.tcl)
set commit unknown
catch {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain] ne ""} { append commit "+dirty" }
}
set ncores 2; catch { set ncores [exec nproc] }
file mkdir [file join $root build results]
set f [open [file join $root build results run.info] w]
puts $f [join [list "commit $commit" "date [clock format $t0 -format {%Y-%m-%dT%H:%MZ} -gmt 1]" \
    "filter [list $filter]" "passed $np" "failed $nf" "seconds $dt" "cores $ncores"] \n]
close $f
puts "$np passed, $nf failed"
exit [expr {$nf ? 1 : 0}]
