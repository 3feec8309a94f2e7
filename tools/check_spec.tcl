#!/usr/bin/env tclsh
# Hold measured figures against the specification table and the one list of
# unmet figures (spec/unmet.tcl).
#
#   tclsh tools/check_spec.tcl ?-results DIR? ?-rows r1,r2? ?-view sch|wire|pex?
#                              ?-spec FILE? ?-unmet FILE|none? ?-out FILE?
#                              ?-tsv FILE? ?-fault NAME? ?-listreport 1?
#
# Reads DIR/<bench>[+fault][+wire|+pex]/<corner>.res ("key value" per line) and
# prints one line per row: brief figure, limit, worst measured, its corner,
# margin, status.  The corners of a row are those its bench was asked to run
# (the runner's `corners` manifest) and those with a result file, within the
# row's scope; a corner without its result file or without the row's key is
# a failure naming the corner (a bench that cannot settle has not met its row).
#
# Status: PASS; FAIL; UNMET (on the list and failing only at listed corners);
# LISTED-PASS (on the list but met where the list says it fails: take it off);
# STALE (a listed corner now passes: take it off the entry); WORSE (more than
# 5 % of the limit worse than the list's recorded figure).  Only PASS and UNMET
# are good.  -fault NAME reads the planted-fault runs and ignores the list (a
# fault must fail on its own).  -listreport 1 prints the list with this run's
# figures for every view instead of the table.
# Exit 0 all good, 1 any other status, 2 bad input (unknown row or view,
# malformed file, NaN, bad list entry) with file and line named.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "check_spec: $msg"; exit 2 }

set resdir [file join $root build results]; set rows {}; set view sch
set specfile [file join $root spec spec.tcl]; set outfile ""; set fault ""
set unmetfile [file join $root spec unmet.tcl]; set tsvfile ""; set listreport 0
foreach {k v} $argv {
    switch -- $k {
        -results { set resdir $v }
        -rows    { set rows [split $v ,] }
        -view    { set view $v }
        -spec    { set specfile $v }
        -unmet   { set unmetfile $v }
        -out     { set outfile $v }
        -tsv     { set tsvfile $v }
        -fault   { set fault $v }
        -listreport { set listreport $v }
        default  { die "unknown option '$k' (-results -rows -view -spec -unmet -out -tsv -fault -listreport)" }
    }
}
if {[llength $argv] % 2} { die "option '[lindex $argv end]' needs a value" }
if {$view ni {sch wire pex}} { die "unknown view '$view' (sch, wire or pex)" }
if {[catch {source $specfile} err]} { die "cannot read spec $specfile: $err" }
if {![llength $rows]} { set rows [dict keys $spec] }
foreach r $rows { if {![dict exists $spec $r]} { die "unknown row '$r' (known: [dict keys $spec])" } }
source [file join $root tools corners.tcl]
source [file join $root tools resfile.tcl]

# ---- the list: `unmet ROW VIEW -corners {..} -worst X -why "..."`
set unmet {}
proc unmet {row view args} {
    global spec unmet unmetfile
    set where "$unmetfile: entry '$row $view'"
    if {![dict exists $spec $row]} { die "$where: unknown row '$row'" }
    if {$view ni {sch wire pex}} { die "$where: unknown view '$view' (sch, wire or pex)" }
    if {[dict exists $unmet "$row $view"]} { die "$where: listed twice" }
    if {[llength $args] % 2} { die "$where: options come in pairs" }
    set e [dict create corners {} worst "" why ""]
    foreach {k v} $args {
        if {$k ni {-corners -worst -why}} { die "$where: unknown field '$k' (-corners -worst -why)" }
        dict set e [string range $k 1 end] $v
    }
    if {![llength [dict get $e corners]]} { die "$where: no -corners" }
    # a corner name (mc7 is the sample, not the set of seven), else a set
    set cs {}
    foreach c [dict get $e corners] {
        if {![catch {corners::parse $c}]} { lappend cs $c } \
        elseif {![catch {corners::set_of $c} l]} { lappend cs {*}$l } \
        else { die "$where: unknown corner or set '$c'" }
    }
    dict set e corners $cs
    if {![string is double -strict [dict get $e worst]]} { die "$where: -worst must be a number, got '[dict get $e worst]'" }
    if {[string trim [dict get $e why]] eq ""} { die "$where: no -why" }
    dict set unmet "$row $view" $e
}
if {$fault ne ""} { set unmetfile none }
if {$unmetfile ne "none"} {
    if {![file exists $unmetfile]} { die "no list of unmet figures $unmetfile" }
    if {[catch {source $unmetfile} err]} { die "cannot read $unmetfile: $err" }
}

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
proc margin {lim v} {
    lassign $lim kind a b
    switch -- $kind {
        max   { return [expr {$a - $v}] }
        min   { return [expr {$v - $a}] }
        range { return [expr {min($v - $a, $b - $v)}] }
    }
}
proc limstr {s} {
    lassign [dict get $s limit] kind a b
    switch -- $kind {
        max   { set l "< $a" }
        min   { set l "> $a" }
        range { set l "$a..$b" }
        default { die "spec: bad limit '[dict get $s limit]'" }
    }
    return "$l [dict get $s unit]"
}
# one row in one view -> dict: corners (measured, in scope), fail (failing
# corners), missing (corner -> why), worst value/corner/margin
proc evalrow {r view} {
    global spec resdir fault
    set s [dict get $spec $r]
    set bench [dict get $s bench]; set key [dict get $s key]; set lim [dict get $s limit]
    set bdir $bench
    if {$bench ni {analysis layout}} {
        if {$fault ne ""} { append bdir "+$fault" }
        if {$view in {wire pex}} { append bdir "+$view" }
    }
    set dir [file join $resdir $bdir]
    set cs {}
    set mf [file join $dir corners]
    if {[file exists $mf]} { set f [open $mf]; set cs [split [string trim [read $f]]]; close $f }
    foreach fn [glob -nocomplain -directory $dir *.res] { lappend cs [file rootname [file tail $fn]] }
    set res [dict create corners {} fail {} missing {} worst "" wc "" wm ""]
    foreach c [lsort -unique $cs] {
        if {$c eq "" || ![in_scope [dict get $s scope] $c]} continue
        dict lappend res corners $c
        set fn [file join $dir $c.res]
        if {![file exists $fn]} { dict set res missing $c "no result file"; dict lappend res fail $c; continue }
        if {[catch {readres $fn} d]} { die $d }
        if {![dict exists $d $key]} { dict set res missing $c "no $key"; dict lappend res fail $c; continue }
        set v [dict get $d $key]; set m [margin $lim $v]
        if {$m < 0} { dict lappend res fail $c }
        if {[dict get $res wm] eq "" || $m < [dict get $res wm]} { dict set res worst $v; dict set res wc $c; dict set res wm $m }
    }
    return $res
}
# status of an evaluated row against the list -> {status note}
proc judge {r view e} {
    global spec unmet
    set fail [dict get $e fail]
    if {![llength [dict get $e corners]]} { return [list FAIL ""] }
    if {![dict exists $unmet "$r $view"]} {
        return [list [expr {[llength $fail] ? "FAIL" : "PASS"}] ""]
    }
    set u [dict get $unmet "$r $view"]; set lc [dict get $u corners]
    set extra {}; foreach c $fail { if {$c ni $lc} { lappend extra $c } }
    if {[llength $extra]} { return [list FAIL "fails at unlisted [join $extra ,]"] }
    set run {}; foreach c $lc { if {$c in [dict get $e corners]} { lappend run $c } }
    if {![llength $run]} { return [list UNMET "listed corners not run"] }
    if {![llength $fail]} { return [list LISTED-PASS "meets its limit: take it off spec/unmet.tcl"] }
    set now {}; foreach c $run { if {$c ni $fail} { lappend now $c } }
    if {[llength $now]} { return [list STALE "now passes at [join $now ,]: take it off the entry"] }
    set lim [dict get $spec $r limit]
    set slack [expr {0.05 * abs([lindex $lim 1])}]
    if {[dict get $e wm] ne "" && [dict get $e wm] < [margin $lim [dict get $u worst]] - $slack} {
        return [list WORSE "[format %.4g [dict get $e worst]] against [dict get $u worst] listed"]
    }
    return [list UNMET ""]
}
proc good {st} { expr {$st in {PASS UNMET}} }
# what is missing, in one phrase: "no KEY at C1,C2"
proc missing_str {e} {
    set by {}
    dict for {c why} [dict get $e missing] { dict lappend by $why $c }
    set l {}
    dict for {why cs} $by { lappend l "[string map {{no result file} {no result}} $why] at [join $cs ,]" }
    return [join $l "; "]
}
proc fmtrow {r s e st note} {
    if {[dict size [dict get $e missing]]} { set note [string trim "[missing_str $e]; $note" "; "] }
    if {[dict get $e wc] eq ""} {
        set w "missing"; set wc "-"; set m "-"
        if {![llength [dict get $e corners]]} { set note [string trim "not measured; $note" "; "] }
    } else {
        set w [format %.4g [dict get $e worst]]; set wc [dict get $e wc]; set m [format %.3g [dict get $e wm]]
    }
    set l [format "%-13s %-22s %-18s %12s  %-12s %10s  %s" $r [string range [dict get $s brief] 0 21] [limstr $s] $w $wc $m $st]
    if {$note ne ""} { append l "  ($note)" }
    return $l
}

if {$listreport} {
    # the list, each entry with the figure measured now
    set lf [expr {[string first $root/ $unmetfile] == 0 ? [string range $unmetfile [string length $root/] end] : $unmetfile}]
    puts "Unmet figures ($lf): [dict size $unmet] row(s)"
    set bad 0
    dict for {rv u} $unmet {
        lassign $rv r v
        set s [dict get $spec $r]
        set e [evalrow $r $v]
        lassign [judge $r $v $e] st note
        if {![llength [dict get $e corners]]} { set st "not run"; set now "not measured in this run" } else {
            set now "fails at [llength [dict get $e fail]] of [llength [dict get $e corners]]"
            if {[dict get $e wc] ne ""} { set now "now [format %.4g [dict get $e worst]] at [dict get $e wc], $now" }
            if {[dict size [dict get $e missing]]} { append now " ([missing_str $e])" }
            if {![good $st]} { set bad 1 }
        }
        puts [format "  %-10s %-4s limit %-12s (brief %s)  listed %s at %d corner(s); %s  %s%s" $r $v [limstr $s] \
            [dict get $s brief] [dict get $u worst] [llength [dict get $u corners]] $now $st [expr {$note ne "" ? " ($note)" : ""}]]
        puts "             why: [dict get $u why]"
    }
    exit $bad
}

set npass 0; set nfail 0; set nun 0; set lines {}; set tsv {}
set hdr [format "%-13s %-22s %-18s %12s  %-12s %10s  %s" row brief limit worst corner margin result]
lappend lines $hdr [string repeat - [string length $hdr]]
foreach r $rows {
    set s [dict get $spec $r]
    set e [evalrow $r $view]
    lassign [judge $r $view $e] st note
    if {$st eq "PASS"} { incr npass } elseif {$st eq "UNMET"} { incr nun } else { incr nfail }
    lappend lines [fmtrow $r $s $e $st $note]
    lappend tsv [join [list $r $view $st [dict get $e worst] [dict get $e wc] [dict get $e wm] [join [dict get $e fail] ,] [join [dict get $e corners] ,]] \t]
}
lappend lines "spec: $npass rows pass, $nun unmet (listed), $nfail fail ([dict get {sch schematic wire schematic+wiring pex post-layout} $view])"
puts [join $lines \n]
if {$outfile ne ""} { file mkdir [file dirname $outfile]; set f [open $outfile w]; puts $f [join $lines \n]; close $f }
if {$tsvfile ne ""} {
    file mkdir [file dirname $tsvfile]; set f [open $tsvfile w]
    puts $f "# row\tview\tstatus\tworst\tcorner\tmargin\tfailing\tcorners"
    puts $f [join $tsv \n]; close $f
}
exit [expr {$nfail ? 1 : 0}]
