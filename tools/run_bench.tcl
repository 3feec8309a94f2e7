#!/usr/bin/env tclsh
# Run ngspice benches over corners, in parallel, and collect their results.
#
#   tclsh tools/run_bench.tcl BENCH[,BENCH...] CORNER|SET ... ?-fault NAME?
#                             ?-view sch|wire|pex? ?-out DIR? ?-j N? ?-tag TAG?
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
# checker fails that corner.  Several benches share one pool of decks (one
# single-threaded deck per core, -j N), in the order given: longest first.
# A bench whose template starts with "*@group" runs the corners that share a
# library section in one deck (tools/group.tcl): one model load for many
# corners; the decks with the most corners start first.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools corners.tcl]
source [file join $root tools faults.tcl]
source [file join $root tools wires.tcl]
source [file join $root tools cost.tcl]
source [file join $root tools group.tcl]

proc usage {} {
    puts stderr "usage: run_bench.tcl BENCH\[,BENCH...\] CORNER|SET ... ?-fault NAME? ?-view sch|wire|pex? ?-out DIR? ?-j N? ?-tag TAG?"
    exit 2
}
proc die {msg} { puts stderr "run_bench: $msg"; exit 2 }

set benches ""; set clist {}; set fault ""; set view sch; set out ""; set jobs 0; set tag ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -fault { set fault [lindex $argv [incr i]] }
        -view  { set view  [lindex $argv [incr i]] }
        -out   { set out   [lindex $argv [incr i]] }
        -j     { set jobs  [lindex $argv [incr i]] }
        -tag   { set tag   [lindex $argv [incr i]] }
        default { if {$benches eq ""} { set benches [split $a ,] } else { lappend clist $a } }
    }
}
if {![llength $benches] || ![llength $clist]} usage
if {$view ni {sch wire pex}} { die "unknown view '$view' (sch, wire or pex)" }
if {[auto_execok ngspice] eq ""} { die "ngspice not found on PATH; install ngspice 45" }
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
    die "PDK_ROOT/sky130A not found; export PDK_ROOT (e.g. /opt/pdk)"
}
foreach bench $benches {
    if {![file exists [file join $root bench $bench.spice]]} { die "no bench '$bench' (looked for [file join $root bench $bench.spice])" }
}
if {[catch {corners::expand {*}$clist} clist]} { die $clist }
if {$out eq ""} { set out [file join $root build results] }
set ncores 2
catch { set ncores [exec nproc] }
# one single-threaded deck per core by default
if {$jobs <= 0} { set jobs $ncores }
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# cells directory: the repository's, or a fault-patched copy
set cellsdir [file join $root cells]
set suffix ""
if {$fault ne ""} {
    if {[catch {faults::apply $root $fault} cellsdir]} { die $cellsdir }
    append suffix "+$fault"
}
if {$view in {wire pex}} { append suffix "+$view" }
if {$tag ne ""} { append suffix "+$tag" }

proc netpath {bench cell} {
    global cellsdir view root
    if {$view eq "pex"} {
        set p [file join $root build layout $cell ${cell}_pex.spice]
        if {![file exists $p]} { die "no extracted netlist for $cell ($p); run 'make layout' first" }
        return $p
    }
    set p [file join $cellsdir $cell $cell.spice]
    if {![file exists $p]} { die "bench $bench uses unknown cell '$cell' ($p)" }
    if {$view eq "wire"} { return [wirenet $bench $cell $p] }
    return $p
}
# schematic + overlay (a cell without one as is), written once per run and
# cell, one directory per run name: parallel runs of other faults or benches
# do not share a file
proc wirenet {bench cell p} {
    global cellsdir runname root
    set w [file join $root build wire $runname($bench) $cell.spice]
    if {[info exists ::wiredone($w)]} { return $w }
    set ov [file join $cellsdir $cell wires.spice]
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
# per bench: template, run name, result directory; one queue of decks
set queue {}
foreach bench $benches {
    set f [open [file join $root bench $bench.spice]]; set tmpl($bench) [read $f]; close $f
    # compile Verilog-A models the deck loads (build/models/X.osdi from models/X.va)
    foreach {- m} [regexp -all -inline {build/models/(\w+)\.osdi} $tmpl($bench)] {
        set va [file join $root models $m.va]; set osdi [file join $root build models $m.osdi]
        if {![file exists $va]} { die "deck loads $m.osdi but models/$m.va does not exist" }
        if {![file exists $osdi] || [file mtime $osdi] < [file mtime $va]} {
            if {[auto_execok openvaf] eq ""} { die "openvaf not found on PATH; needed to compile models/$m.va" }
            file mkdir [file dirname $osdi]
            if {[catch {exec openvaf $va -o $osdi 2>@1} err]} { die "openvaf failed on models/$m.va: $err" }
        }
    }
    set runname($bench) $bench$suffix
    # every netlist now: a missing extraction or a bad overlay stops the run
    # before any deck starts
    foreach {- cell} [regexp -all -inline {@NET:([A-Za-z0-9_]+)@} $tmpl($bench)] { netpath $bench $cell }
    set resdir($bench) [file join $out $runname($bench)]
    file mkdir $resdir($bench)
    # the corners asked for: the checker fails a corner that left no result
    set mf [file join $resdir($bench) corners]; set asked {}
    if {[file exists $mf]} { set f [open $mf]; set asked [split [string trim [read $f]]]; close $f }
    set f [open $mf w]; puts $f [join [lsort -unique [concat $asked $clist]] \n]; close $f
    # a *@group bench: its corners in as few decks as the cores allow
    # (tools/group.tcl); any other bench: one deck per corner
    if {[group::enabled $tmpl($bench)]} {
        set errs [group::lint $tmpl($bench)]
        if {[llength $errs]} { die "bench $bench: [lindex $errs 0]" }
        foreach g [group::plan $clist libkey] { lappend queue [list $bench $g] }
    } else {
        foreach c $clist { lappend queue [list $bench [list $c]] }
    }
}
# no idle core while a group could be split; the decks with the most
# corners first, else in the order given
set queue [group::balance $queue $jobs]
set running 0; set nfail 0; set ndone 0
set total 0; foreach q $queue { incr total [llength [lindex $q 1]] }
set t0 [clock milliseconds]

# replace @LIB@ @SEED@ @NET:cell@ @ROOT@ (the same for every corner of a deck)
proc subst_common {bench d text} {
    global lib root
    while {[regexp {@NET:([A-Za-z0-9_]+)@} $text -> cell]} {
        set text [string map [list "@NET:$cell@" [netpath $bench $cell]] $text]
    }
    string map [list @LIB@ ".lib \"$lib\" [dict get $d lib]" @SEED@ [dict get $d seed] @ROOT@ $root] $text
}

proc launch {bench cs} {
    global tmpl root running env runname
    set c [lindex $cs 0]
    set d [corners::parse $c]
    # each corner keeps its own run folder (@BUILD@, its part of the log);
    # the deck runs in the first one's
    foreach x $cs { file mkdir [file join $root build run $runname($bench) $x] }
    set wd [file join $root build run $runname($bench) $c]
    file copy -force [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $wd .spiceinit]
    # One thread per deck, one deck per core: ngspice's OpenMP threads spin
    # against each other under load (two default decks on two cores: 217 s,
    # one alone 12 s; the lock deck at 8 threads 7.9 min quiet, 39 min in a
    # loaded make check).  OMP_NUM_THREADS is ignored: ngspice reads its own.
    set f [open [file join $wd .spiceinit] a]; puts $f "set num_threads=1"; close $f
    if {[group::enabled $tmpl($bench)]} {
        set ::subst_d $d; set ::subst_b $bench
        set cl [lmap x $cs { set dx [corners::parse $x]; list $x [dict get $dx vdd] [dict get $dx temp] [file join $root build run $runname($bench) $x] }]
        set deck [group::deck $tmpl($bench) $cl subst_here]
    } else {
        set deck [subst_common $bench $d [string map [list @VDD@ [dict get $d vdd] @TEMP@ [dict get $d temp] \
            @CORNER@ $c @BUILD@ $wd] $tmpl($bench)]]
    }
    set f [open [file join $wd deck.spice] w]; puts $f $deck; close $f
    # the shell's `times` after ngspice ends: the deck's own CPU seconds
    # (user, system) on the last line, read by collect for the cost ledger
    set ch [open |[list sh -c "cd '$wd' && { ngspice -b deck.spice 2>&1; rc=\$?; times; exit \$rc; }"] r]
    fconfigure $ch -blocking 0
    set ::buf($ch) ""
    set ::start($ch) [clock milliseconds]
    fileevent $ch readable [list collect $ch $bench $cs]
    incr running
}
proc subst_here {text} { subst_common $::subst_b $::subst_d $text }

proc collect {ch bench cs} {
    global resdir running nfail ndone total t0 runname root
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set ok [expr {![catch {close $ch}]}]
    set log $::buf($ch); unset ::buf($ch)
    set wall [expr {([clock milliseconds] - $::start($ch)) / 1000.0}]; unset ::start($ch)
    set log [cost::deck_cpu $log cpu]
    cost::ledger $runname($bench) [expr {[llength $cs] > 1 ? "[lindex $cs 0]+[expr {[llength $cs]-1}]" : [lindex $cs 0]}] $cpu $wall
    set wd0 [file join $root build run $runname($bench) [lindex $cs 0]]
    if {[llength $cs] > 1 || [group::enabled $::tmpl($bench)]} {
        # the whole log beside the deck; each corner's part in its folder
        set f [open [file join $wd0 deck.log] w]; puts -nonewline $f $log; close $f
        set parts [group::split_log $log]
    } else {
        set parts [dict create [lindex $cs 0] $log]
    }
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    foreach c $cs {
        set wd [file join $root build run $runname($bench) $c]
        # a corner the deck never reached gets the whole log to look at
        set part [expr {[dict exists $parts $c] ? [dict get $parts $c] : $log}]
        set f [open [file join $wd ngspice.log] w]; puts -nonewline $f $part; close $f
        set res {}
        foreach line [split $part \n] {
            if {[regexp {^RES\s+(\S+)\s+(\S+)\s*$} $line -> k v]} { lappend res "$k $v" }
        }
        if {![dict exists $parts $c]} { set res {} }
        set rf [file join $resdir($bench) $c.res]
        file delete -force $rf
        incr ndone
        if {[llength $res]} {
            set f [open $rf w]; puts $f [join $res \n]; close $f
            puts [format "  \[%d/%d %5.1fs\] %-28s %-14s %d figures" $ndone $total $dt $runname($bench) $c [llength $res]]
        } else {
            incr nfail
            set tail [join [lrange [split [string trim $part] \n] end-5 end] "\n      "]
            puts [format "  \[%d/%d %5.1fs\] %-28s %-14s NO RESULTS (log %s)\n      %s" $ndone $total $dt $runname($bench) $c [file join $wd ngspice.log] $tail]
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

puts "run_bench: [join $benches ,]$suffix: $total corner(s) in [llength $queue] deck(s), $jobs at a time"
next
vwait done
exit [expr {$nfail ? 1 : 0}]
