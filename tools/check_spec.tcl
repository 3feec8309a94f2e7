#!/usr/bin/env tclsh
# Hold measured figures against the specification table.
#
#   tclsh tools/check_spec.tcl ?-results DIR? ?-rows r1,r2? ?-view sch|pex?
#                              ?-spec FILE? ?-out FILE? ?-fault NAME?
#
# -fault NAME reads the planted-fault runs DIR/<bench>+NAME[+pex]/ instead.
# Reads DIR/<bench>[+pex]/<corner>.res ("key value" per line) and prints one
# line per row: brief figure, limit, worst measured, its corner, margin,
# PASS/FAIL.  A missing measurement is a FAIL.  Exit 0 all pass, 1 any FAIL,
# 2 bad input (unknown row, malformed file, NaN) with file and line named.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "check_spec: $msg"; exit 2 }

set resdir [file join $root build results]; set rows {}; set view sch
set specfile [file join $root spec spec.tcl]; set outfile ""; set fault ""
foreach {k v} $argv {
    switch -- $k {
        -results { set resdir $v }
        -rows    { set rows [split $v ,] }
        -view    { set view $v }
        -spec    { set specfile $v }
        -out     { set outfile $v }
        -fault   { set fault $v }
        default  { die "unknown option '$k' (-results -rows -view -spec -out -fault)" }
    }
}
if {[llength $argv] % 2} { die "option '[lindex $argv end]' needs a value" }
if {$view ni {sch pex}} { die "unknown view '$view'" }
if {[catch {source $specfile} err]} { die "cannot read spec $specfile: $err" }
if {![llength $rows]} { set rows [dict keys $spec] }
foreach r $rows { if {![dict exists $spec $r]} { die "unknown row '$r' (known: [dict keys $spec])" } }

proc in_scope {scope corner} {
    switch -- $scope {
        tt      { return [string match tt_* $corner] }
        corners { return [regexp {^(tt|ss|ff|sf|fs)_} $corner] }
        all     { return [regexp {^((tt|ss|ff|sf|fs)_|mc\d)} $corner] }
        mc      { return [regexp {^mc\d} $corner] }
        hand    { return [expr {$corner eq "hand"}] }
        layout  { return [expr {$corner eq "layout"}] }
        default { die "spec: unknown scope '$scope'" }
    }
}
# read one .res file -> dict key value; strict
proc readres {fn} {
    set f [open $fn]; set n 0; set d {}
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { close $f; die "$fn:$n: malformed line '$line' (want 'key value')" }
        lassign $line k v
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            close $f; die "$fn:$n: value of '$k' is not a finite number: '$v'"
        }
        dict set d $k $v
    }
    close $f
    return $d
}

set npass 0; set nfail 0; set lines {}
set hdr [format "%-13s %-22s %-18s %12s  %-12s %10s  %s" row brief limit worst corner margin result]
lappend lines $hdr [string repeat - [string length $hdr]]
foreach r $rows {
    set s [dict get $spec $r]
    set bench [dict get $s bench]; set key [dict get $s key]; set lim [dict get $s limit]
    set bdir $bench
    if {$fault ne "" && $bench ni {analysis layout}} { append bdir "+$fault" }
    set dir [file join $resdir $bdir]
    if {$view eq "pex" && $bench ni {analysis layout}} { set dir [file join $resdir $bdir+pex] }
    set vals {}
    foreach fn [lsort [glob -nocomplain -directory $dir *.res]] {
        set c [file rootname [file tail $fn]]
        if {![in_scope [dict get $s scope] $c]} continue
        set d [readres $fn]
        if {[dict exists $d $key]} { lappend vals [list [dict get $d $key] $c] }
    }
    lassign $lim kind a b
    switch -- $kind {
        max   { set lstr "< $a" }
        min   { set lstr "> $a" }
        range { set lstr "$a..$b" }
        default { die "spec row $r: bad limit '$lim'" }
    }
    append lstr " [dict get $s unit]"
    if {![llength $vals]} {
        lappend lines [format "%-13s %-22s %-18s %12s  %-12s %10s  %s" $r [dict get $s brief] $lstr missing - - FAIL]
        incr nfail; continue
    }
    # worst = least margin
    set worst ""; set wm Inf
    foreach vc $vals {
        lassign $vc v c
        switch -- $kind {
            max   { set m [expr {$a - $v}] }
            min   { set m [expr {$v - $a}] }
            range { set m [expr {min($v - $a, $b - $v)}] }
        }
        if {$worst eq "" || $m < $wm} { set wm $m; set worst $vc }
    }
    lassign $worst wv wc
    set ok [expr {$wm >= 0}]
    if {$ok} { incr npass } else { incr nfail }
    lappend lines [format "%-13s %-22s %-18s %12.4g  %-12s %10.3g  %s" $r [dict get $s brief] $lstr $wv "$wc" $wm [expr {$ok ? "PASS" : "FAIL"}]]
}
lappend lines "spec: $npass rows pass, $nfail fail ([expr {$view eq "pex" ? "post-layout" : "schematic"}])"
puts [join $lines \n]
if {$outfile ne ""} { file mkdir [file dirname $outfile]; set f [open $outfile w]; puts $f [join $lines \n]; close $f }
exit [expr {$nfail ? 1 : 0}]
