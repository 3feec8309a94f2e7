#!/usr/bin/env tclsh
# Run ngspice benches over corners, in parallel, and collect their results.
#
#   tclsh tools/run_bench.tcl REQUEST ?+ REQUEST ...? ?-j N? ?-tag TAG?
#   REQUEST: BENCH[,BENCH...] CORNER|SET ... ?-fault NAME? ?-view V[,V...]?
#            ?-out DIR? ?-label NAME?
#
# bench/BENCH.spice is a template.  Tokens replaced per corner:
#   @LIB@    the .lib line for the corner      @VDD@ @TEMP@ @SEED@ @CORNER@
#   @NET:cell@  path of the cell's netlist: schematic; with -view wire the
#            schematic plus cells/<cell>/wires.spice (tools/wires.tcl), written
#            to build/wire/<run>/; with -view pex the extracted one
#   @BUILD@  the run's scratch directory       @ROOT@ repository root
# The deck reports figures by printing lines "RES <key> <number>" (echo in
# .control).  They are written to DIR/BENCH[+FAULT][+wire|+pex]/CORNER.res (default
# build/results), beside a `corners` file listing every corner asked for: a
# deck that crashes or reports nothing leaves no .res file, and the spec
# checker fails that corner.
# One pool of decks (one single-threaded deck per core, -j N) runs every
# request of the call: its benches in every view given (-view sch,wire:
# both), over its corners, with its fault and result directory, in the
# order given: the caller puts the longest decks first.  -label names the
# request in the cost ledger (default: the running test).
# A bench whose template starts with "*@group" runs the corners that share a
# library section in one deck (tools/group.tcl): one model load for many
# corners.  Every deck's CPU seconds go to the cost ledger (tools/cost.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools corners.tcl]
source [file join $root tools faults.tcl]
source [file join $root tools wires.tcl]
source [file join $root tools cost.tcl]
source [file join $root tools group.tcl]

proc usage {} {
    puts stderr "usage: run_bench.tcl BENCH\[,BENCH...\] CORNER|SET ... ?-fault NAME? ?-view sch|wire|pex\[,...\]? ?-out DIR? ?-label NAME? ?+ BENCH... CORNER... ...? ?-j N? ?-tag TAG?"
    exit 2
}
proc die {msg} { puts stderr "run_bench: $msg"; exit 2 }

# requests: one per "+"-separated group, each with its own -fault, -view,
# -out and -label (the cost ledger's test column); -j and -tag for all
proc newreq {} { dict create args {} fault "" views sch out "" label "" }
set reqs {}; set cur [newreq]; set jobs 0; set tag ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -fault { dict set cur fault [lindex $argv [incr i]] }
        -view  { dict set cur views [split [lindex $argv [incr i]] ,] }
        -out   { dict set cur out   [lindex $argv [incr i]] }
        -label { dict set cur label [lindex $argv [incr i]] }
        -j     { set jobs  [lindex $argv [incr i]] }
        -tag   { set tag   [lindex $argv [incr i]] }
        +      { lappend reqs $cur; set cur [newreq] }
        default { dict lappend cur args $a }
    }
}
lappend reqs $cur
foreach r $reqs { if {[llength [dict get $r args]] < 2} usage }
if {[auto_execok ngspice] eq ""} { die "ngspice not found on PATH; install ngspice 45" }
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
    die "PDK_ROOT/sky130A not found; export PDK_ROOT (e.g. /opt/pdk)"
}
set plan {}
foreach r $reqs {
    set args [dict get $r args]
    foreach v [dict get $r views] { if {$v ni {sch wire pex}} { die "unknown view '$v' (sch, wire or pex)" } }
    if {![llength [dict get $r views]]} { die "unknown view '' (sch, wire or pex)" }
    set benches [split [lindex $args 0] ,]
    foreach bench $benches {
        if {![file exists [file join $root bench $bench.spice]]} { die "no bench '$bench' (looked for [file join $root bench $bench.spice])" }
    }
    if {[catch {corners::expand {*}[lrange $args 1 end]} clist]} { die $clist }
    if {[dict get $r out] eq ""} { dict set r out [file join $root build results] }
    dict set r benches $benches; dict set r corners $clist
    lappend plan $r
}
set ncores 2
catch { set ncores [exec nproc] }
# one single-threaded deck per core by default
if {$jobs <= 0} { set jobs $ncores }
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# cells directory: the repository's, or a fault-patched copy (once per fault)
proc cells_for {fault} {
    global root
    if {$fault eq ""} { return [file join $root cells] }
    if {![info exists ::faultcells($fault)]} {
        if {[catch {faults::apply $root $fault} d]} { die $d }
        set ::faultcells($fault) $d
    }
    return $::faultcells($fault)
}
# a run: one bench in one view, named BENCH[+FAULT][+wire|+pex][+TAG]
proc runname_of {bench fault view} {
    global tag
    set s $bench
    if {$fault ne ""} { append s "+$fault" }
    if {$view in {wire pex}} { append s "+$view" }
    if {$tag ne ""} { append s "+$tag" }
    return $s
}

proc netpath {run cell} {
    global root view bench_of cellsdir
    if {$view($run) eq "pex"} {
        set p [file join $root build layout $cell ${cell}_pex.spice]
        if {![file exists $p]} { die "no extracted netlist for $cell ($p); run 'make layout' first" }
        return $p
    }
    set p [file join $cellsdir($run) $cell $cell.spice]
    if {![file exists $p]} { die "bench $bench_of($run) uses unknown cell '$cell' ($p)" }
    if {$view($run) eq "wire"} { return [wirenet $run $cell $p] }
    return $p
}
# schematic + overlay (a cell without one as is), written once per run and
# cell, one directory per run name: parallel runs of other faults or benches
# do not share a file
proc wirenet {run cell p} {
    global cellsdir root
    set w [file join $root build wire $run $cell.spice]
    if {[info exists ::wiredone($w)]} { return $w }
    set ov [file join $cellsdir($run) $cell wires.spice]
    if {![file exists $ov]} { return $p }
    set f [open $p]; set t [read $f]; close $f
    if {[catch {wires::apply $t $ov [relpath $p] [relpath $ov]} t]} { die [lindex [split $t \n] 0] }
    file mkdir [file dirname $w]
    set f [open $w w]; puts -nonewline $f $t; close $f
    set ::wiredone($w) 1
    return $w
}
proc relpath {p} {
    global root
    expr {[string first $root/ $p] == 0 ? [string range $p [string length $root/] end] : $p}
}

# corners sharing a library section and seed differ only in supply and temperature
proc libkey {c} { set d [corners::parse $c]; list [dict get $d lib] [dict get $d seed] }
# per run: template, view, result directory; one queue of decks {run corners}
set queue {}; set runs {}
foreach p $plan {
    set clist [dict get $p corners]
    foreach view_ [dict get $p views] {
        foreach bench [dict get $p benches] {
            set run [runname_of $bench [dict get $p fault] $view_]
            # a run asked again (the same bench, fault and view) adds corners
            # to the same result directory; a corner asked twice is an error
            set rdir [file join [dict get $p out] $run]
            if {$run in $runs} {
                if {$rdir ne $resdir($run)} { die "run $run asked with two result directories" }
                foreach c $clist { if {$c in $runcorners($run)} { die "bench $bench asked twice at $c as run $run" } }
            } else {
                lappend runs $run
                set runcorners($run) {}
            }
            lappend runcorners($run) {*}$clist
            set cellsdir($run) [cells_for [dict get $p fault]]
            # the label of each corner's request (a run asked again by
            # another request keeps each corner's own)
            foreach c $clist { set label($run,$c) [dict get $p label] }
            set view($run) $view_; set bench_of($run) $bench
            set f [open [file join $root bench $bench.spice]]; set tmpl($run) [read $f]; close $f
            # compile Verilog-A models the deck loads (build/models/X.osdi from models/X.va)
            foreach {- m} [regexp -all -inline {build/models/(\w+)\.osdi} $tmpl($run)] {
                set va [file join $root models $m.va]; set osdi [file join $root build models $m.osdi]
                if {![file exists $va]} { die "deck loads $m.osdi but models/$m.va does not exist" }
                if {![file exists $osdi] || [file mtime $osdi] < [file mtime $va]} {
                    if {[auto_execok openvaf] eq ""} { die "openvaf not found on PATH; needed to compile models/$m.va" }
                    file mkdir [file dirname $osdi]
                    if {[catch {exec openvaf $va -o $osdi 2>@1} err]} { die "openvaf failed on models/$m.va: $err" }
                }
            }
            # every netlist now: a missing extraction or a bad overlay stops
            # the run before any deck starts
            foreach {- cell} [regexp -all -inline {@NET:([A-Za-z0-9_]+)@} $tmpl($run)] { netpath $run $cell }
            set resdir($run) $rdir
            file mkdir $resdir($run)
            # the corners asked for: the checker fails a corner that left no result
            set mf [file join $resdir($run) corners]; set asked {}
            if {[file exists $mf]} { set f [open $mf]; set asked [split [string trim [read $f]]]; close $f }
            set f [open $mf w]; puts $f [join [lsort -unique [concat $asked $clist]] \n]; close $f
            # a *@group bench: its corners in as few decks as the cores
            # allow (tools/group.tcl); any other bench: one deck per corner
            if {[group::enabled $tmpl($run)]} {
                set errs [group::lint $tmpl($run)]
                if {[llength $errs]} { die "bench $bench: [lindex $errs 0]" }
                foreach g [group::plan $clist libkey] { lappend queue [list $run $g] }
            } else {
                foreach c $clist { lappend queue [list $run [list $c]] }
            }
        }
    }
}
# no idle core while a group could be split; in the order given
set queue [group::balance $queue $jobs]
set running 0; set nfail 0; set ndone 0
set total 0; foreach q $queue { incr total [llength [lindex $q 1]] }
set t0 [clock milliseconds]

# replace @LIB@ @SEED@ @NET:cell@ @ROOT@ (the same for every corner of a deck)
proc subst_common {run d text} {
    global lib root
    while {[regexp {@NET:([A-Za-z0-9_]+)@} $text -> cell]} {
        set text [string map [list "@NET:$cell@" [netpath $run $cell]] $text]
    }
    string map [list @LIB@ ".lib \"$lib\" [dict get $d lib]" @SEED@ [dict get $d seed] @ROOT@ $root] $text
}
proc subst_here {text} { subst_common $::subst_r $::subst_d $text }

proc launch {run cs} {
    global tmpl root running env
    set c [lindex $cs 0]
    set d [corners::parse $c]
    # each corner keeps its own run folder (@BUILD@, its part of the log);
    # the deck runs in the first one's
    foreach x $cs { file mkdir [file join $root build run $run $x] }
    set wd [file join $root build run $run $c]
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $wd .spiceinit]
    # One thread per deck, one deck per core: ngspice's OpenMP threads spin
    # against each other under load (two default decks on two cores: 217 s,
    # one alone 12 s; the lock deck at 8 threads 7.9 min quiet, 39 min in a
    # loaded make check).  OMP_NUM_THREADS is ignored: ngspice reads its own.
    set f [open [file join $wd .spiceinit] a]; puts $f "set num_threads=1"; close $f
    if {[group::enabled $tmpl($run)]} {
        set ::subst_d $d; set ::subst_r $run
        set cl [lmap x $cs { set dx [corners::parse $x]; list $x [dict get $dx vdd] [dict get $dx temp] [file join $root build run $run $x] }]
        set deck [group::deck $tmpl($run) $cl subst_here]
    } else {
        set deck [subst_common $run $d [string map [list @VDD@ [dict get $d vdd] @TEMP@ [dict get $d temp] \
            @CORNER@ $c @BUILD@ $wd] $tmpl($run)]]
    }
    set f [open [file join $wd deck.spice] w]; puts $f $deck; close $f
    # the shell's `times` after ngspice ends: the deck's own CPU seconds
    # (user, system) on the last line, read by collect for the cost ledger
    set ch [open |[list sh -c "cd '$wd' && { ngspice -b deck.spice 2>&1; rc=\$?; times; exit \$rc; }"] r]
    fconfigure $ch -blocking 0
    set ::buf($ch) ""
    set ::start($ch) [clock milliseconds]
    fileevent $ch readable [list collect $ch $run $cs]
    incr running
}

proc collect {ch run cs} {
    global resdir running nfail ndone total t0 root tmpl
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    set log $::buf($ch); unset ::buf($ch)
    set wall [expr {([clock milliseconds] - $::start($ch)) / 1000.0}]; unset ::start($ch)
    set log [cost::deck_cpu $log cpu]
    cost::ledger $::label($run,[lindex $cs 0]) $run [expr {[llength $cs] > 1 ? "[lindex $cs 0]+[expr {[llength $cs]-1}]" : [lindex $cs 0]}] $cpu $wall
    if {[group::enabled $tmpl($run)]} {
        # the whole log beside the deck; each corner's part in its folder
        set f [open [file join $root build run $run [lindex $cs 0] deck.log] w]; puts -nonewline $f $log; close $f
        set parts [group::split_log $log]
    } else {
        set parts [dict create [lindex $cs 0] $log]
    }
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    foreach c $cs {
        # a labelled request's lines end with <label> (tools/run_tests.tcl
        # sim finds a test's corners by it)
        set lab [expr {$::label($run,$c) eq "" ? "" : " <$::label($run,$c)>"}]
        set wd [file join $root build run $run $c]
        # a corner the deck never reached: no figures, and the whole log
        set reached [dict exists $parts $c]
        set part [expr {$reached ? [dict get $parts $c] : $log}]
        set f [open [file join $wd ngspice.log] w]; puts -nonewline $f $part; close $f
        set res {}
        if {$reached} {
            foreach line [split $part \n] {
                if {[regexp {^RES\s+(\S+)\s+(\S+)\s*$} $line -> k v]} { lappend res "$k $v" }
            }
        }
        set rf [file join $resdir($run) $c.res]
        file delete -force $rf
        incr ndone
        if {[llength $res]} {
            set f [open $rf w]; puts $f [join $res \n]; close $f
            puts [format "  \[%d/%d %5.1fs\] %-28s %-14s %d figures%s" $ndone $total $dt $run $c [llength $res] $lab]
        } else {
            incr nfail
            set tail [join [lrange [split [string trim $part] \n] end-5 end] "\n      "]
            puts [format "  \[%d/%d %5.1fs\] %-28s %-14s NO RESULTS (log %s)%s\n      %s" $ndone $total $dt $run $c [file join $wd ngspice.log] $lab $tail]
        }
    }
    incr running -1
    next
}

proc next {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set q [lindex $queue 0]; set queue [lrange $queue 1 end]
        launch {*}$q
    }
    if {$running == 0 && ![llength $queue]} { set ::done 1 }
}

puts "run_bench: [join $runs ,]: $total corner(s) in [llength $queue] deck(s), $jobs at a time"
next
vwait done
# the last line: the runner (tools/run_tests.tcl sim) holds a batch without
# it as unfinished
puts "run_bench: done, $ndone corner(s), $nfail without results"
exit [expr {$nfail ? 1 : 0}]
