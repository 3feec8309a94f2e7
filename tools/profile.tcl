#!/usr/bin/env tclsh
# make profile: the cost of the last `make check` (or `make check T=...`) in
# CPU seconds, from its ledgers (tools/cost.tcl): every test and background
# job, largest first; the deck runs (bench, view, fault) with their deck
# counts; the largest single decks.
#
#   tclsh tools/profile.tcl ?-n N? ?-dir DIR? ?-base DIR?   (N rows per table, default 15)
#   -base DIR: also each deck run's CPU against another run's ledgers (before -> after)
#
# A missing or garbled ledger is a one-line error (exit 2); decks whose CPU
# could not be read are counted and named as unknown, never as zero.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools cost.tcl]
array set o {n 15 dir "" base ""}
foreach {k v} $argv {
    switch -- $k {
        -n - -dir - -base { if {$v eq ""} { puts stderr "profile: $k needs a value"; exit 2 }; set o([string range $k 1 end]) $v }
        default { puts stderr "profile: unknown option '$k' (-n N, -dir DIR, -base DIR)"; exit 2 }
    }
}
if {$o(dir) eq ""} { set o(dir) [file join $root build cost] }
if {![string is integer -strict $o(n)] || $o(n) < 1} { puts stderr "profile: -n must be a positive integer"; exit 2 }
if {[catch {
    set tests [cost::load [file join $o(dir) tests.tsv] 4]
    set decks [cost::load [file join $o(dir) decks.tsv] 5]
} e]} { puts stderr "profile: $e"; exit 2 }

lassign [cost::sum $tests 1] tcpu -
lassign [cost::sum $decks 3] dcpu dunk
set twall 0.0; foreach r $tests { set twall [expr {$twall + [lindex $r 2]}] }
puts [format "Tests and background jobs: %d items, %.0f CPU-s (decks %.0f CPU-s in %d decks%s), %.0f s of test wall time" \
    [llength $tests] $tcpu $dcpu [llength $decks] [expr {$dunk ? ", $dunk with unknown CPU" : ""}] $twall]
puts [format "  %-44s %9s %8s %6s %s" item cpu-s wall-s share status]
foreach r [lrange [lsort -real -decreasing -index 1 $tests] 0 [expr {$o(n)-1}]] {
    lassign $r name cpu wall st
    puts [format "  %-44s %9.1f %8.1f %5.1f%% %s" $name $cpu $wall [expr {$tcpu > 0 ? 100.0*$cpu/$tcpu : 0}] $st]
}
# deck runs: one per (test, run name), in the ledger's order
set agg [dict create]
foreach r $decks {
    lassign $r test run corner cpu wall
    set k [list $test $run]
    if {![dict exists $agg $k]} { dict set agg $k {0 0.0 0.0 0} }
    lassign [dict get $agg $k] n s mx unk
    incr n
    if {[string is double -strict $cpu]} { set s [expr {$s + $cpu}]; set mx [expr {max($mx, $cpu)}] } else { incr unk }
    dict set agg $k [list $n $s $mx $unk]
}
set agg [lmap {k v} $agg {concat $k $v}]
puts "\nDeck runs (bench+fault+view, by test): [llength $agg]"
puts [format "  %-30s %-30s %5s %9s %9s" test run decks cpu-s max-deck]
foreach a [lrange [lsort -real -decreasing -index 3 $agg] 0 [expr {$o(n)-1}]] {
    lassign $a test run n s mx unk
    puts [format "  %-30s %-30s %5d %9.1f %9.1f%s" $test $run $n $s $mx [expr {$unk ? "  ($unk unknown)" : ""}]]
}
puts "\nLargest decks:"
foreach r [lrange [lsort -real -decreasing -index 3 [lsearch -all -inline -exact -not -index 3 $decks ?]] 0 [expr {$o(n)-1}]] {
    lassign $r test run corner cpu wall
    puts [format "  %-30s %-16s %8.1f cpu-s %8.1f s wall  (%s)" $run $corner $cpu $wall $test]
}
if {$dunk} {
    puts "\nDecks with unknown CPU (their shell's times line missing):"
    foreach r [lsearch -all -inline -exact -index 3 $decks ?] { puts "  [lindex $r 1] [lindex $r 2] ([lindex $r 0])" }
}
# -base DIR: the deck runs against another run's ledger (before -> after)
if {$o(base) ne ""} {
    if {[catch { set bdecks [cost::load [file join $o(base) decks.tsv] 5] } e]} { puts stderr "profile: $e"; exit 2 }
    foreach {name rows} [list b $bdecks a $decks] {
        set sum($name) [dict create]; set cnt($name) [dict create]
        foreach r $rows {
            set run [lindex $r 1]; set c [lindex $r 3]
            if {![string is double -strict $c]} continue
            dict set sum($name) $run [expr {([dict exists $sum($name) $run] ? [dict get $sum($name) $run] : 0) + $c}]
            dict incr cnt($name) $run
        }
    }
    set names [lsort -unique [concat [dict keys $sum(b)] [dict keys $sum(a)]]]
    set rows {}
    foreach n $names {
        set b [expr {[dict exists $sum(b) $n] ? [dict get $sum(b) $n] : 0}]
        set a [expr {[dict exists $sum(a) $n] ? [dict get $sum(a) $n] : 0}]
        lappend rows [list $n $b $a [expr {[dict exists $cnt(b) $n] ? [dict get $cnt(b) $n] : 0}] [expr {[dict exists $cnt(a) $n] ? [dict get $cnt(a) $n] : 0}]]
    }
    lassign [cost::sum $bdecks 3] btot -
    puts [format "\nDeck runs against %s: %.0f -> %.0f CPU-s" $o(base) $btot $dcpu]
    puts [format "  %-34s %10s %10s %13s" run before after decks]
    foreach r [lsort -real -decreasing -index 1 $rows] {
        lassign $r n b a nb na
        puts [format "  %-34s %10.1f %10.1f %6d -> %-4d" $n $b $a $nb $na]
    }
}
