# The cost of a run in CPU seconds: what each deck, each test and the whole
# `make check` spent, so a change's cost is visible (issue 23).
#
#   build/cost/decks.tsv   one line per ngspice deck (tools/run_bench.tcl):
#                          test  run  corner  cpu_s  wall_s
#   build/cost/tests.tsv   one line per test and per background job
#                          (tools/run_tests.tcl): item  cpu_s  wall_s  status
#
# A deck's CPU is its own (the shell's `times` after ngspice exits: user +
# system of the finished child), not wall time; a test's is the CPU of every
# process it started and waited for (the runner's children, /proc/self/stat),
# less the background jobs reaped while it ran, which count as their own item.
# A deck whose CPU could not be read is written as "?" and reported as
# unknown, never as zero.
namespace eval cost {}

# where the deck ledger goes: the runner's (OPCRAB_COST) or this tree's
proc cost::path {name} {
    global root
    if {$name eq "decks" && [info exists ::env(OPCRAB_COST)]} { return $::env(OPCRAB_COST) }
    file join $root build cost $name.tsv
}

# strip the two `times` lines from the end of a deck's output; set cpuVar to
# the child's user + system seconds ("?" when the lines are not there)
proc cost::deck_cpu {log cpuVar} {
    upvar 1 $cpuVar cpu
    set cpu ?
    set re {(?:^|\n)\d+m[\d.]+s \d+m[\d.]+s\n(\d+)m([\d.]+)s (\d+)m([\d.]+)s\s*$}
    if {[regexp -indices $re $log all] && [regexp $re $log -> um us sm ss]} {
        set cpu [format %.2f [expr {60*$um + $us + 60*$sm + $ss}]]
        set log [string range $log 0 [lindex $all 0]]
    }
    return $log
}

# label: the request's -label, else the running test (OPCRAB_TEST), else "-"
proc cost::ledger {label run corner cpu wall} {
    set fn [cost::path decks]
    file mkdir [file dirname $fn]
    set test $label
    if {$test eq ""} { set test [expr {[info exists ::env(OPCRAB_TEST)] ? $::env(OPCRAB_TEST) : "-"}] }
    set f [open $fn a]
    puts $f [join [list $test $run $corner $cpu [format %.1f $wall]] \t]
    close $f
}

# CPU seconds of this process and of its waited-for children: {self children}
proc cost::proc_cpu {} {
    set f [open /proc/self/stat]; set s [read $f]; close $f
    set s [string range $s [expr {[string last ")" $s] + 2}] end]
    lassign [lrange $s 11 14] ut st cut cst
    set hz 100
    catch { set hz [exec getconf CLK_TCK] }
    list [expr {($ut + $st) / double($hz)}] [expr {($cut + $cst) / double($hz)}]
}

# read a ledger: list of rows (lists); a line of the wrong shape is an error
# naming the file and line
proc cost::load {fn ncol} {
    if {![file exists $fn]} { error "no cost ledger $fn (run make check first)" }
    set f [open $fn]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set rows {}; set n 0
    foreach l $lines {
        incr n
        set r [split $l \t]
        if {[llength $r] != $ncol} { error "$fn:$n: malformed line '$l' ($ncol tab-separated fields expected)" }
        lappend rows $r
    }
    return $rows
}

# sum of a column that may hold "?": {sum unknown-count}
proc cost::sum {rows col} {
    set s 0.0; set u 0
    foreach r $rows {
        set v [lindex $r $col]
        if {[string is double -strict $v]} { set s [expr {$s + $v}] } else { incr u }
    }
    list $s $u
}

# the largest N items of {name value} pairs, largest first
proc cost::largest {pairs n} {
    lrange [lsort -real -decreasing -index 1 [lsearch -all -inline -exact -not -index 1 $pairs ?]] 0 [expr {$n-1}]
}
