#!/usr/bin/env tclsh
# Write the OPCRAB datasheet from a result set (never typed by hand).
#   tclsh tools/datasheet.tcl ?-results DIR? ?-o FILE? ?-release 0|1? ?-unmet FILE?
# DIR defaults to build/results, FILE to build/datasheet/datasheet.md; the
# PNGs in plots/ beside DIR (build/plots) are copied to img/ beside FILE.
# -unmet is passed to tools/check_spec.tcl (a test's own list).
#
# -release 1 (`make datasheet`, docs/datasheet.md) refuses unless DIR holds
# one complete `make check` run: DIR/run.info (written by the runner) with
# filter *, and no file in DIR newer than it (a later subset run or bench
# would mix runs).  Without -release the datasheet says which run it is, or
# that it comes from a partial one.
#
# Every status comes from the checker (-tsv, views sch, wire and pex); min/typ/max
# are over the corners the checker puts in the row's scope.
# Exit 0 written; 2 refused, bad input or a tool failed: one line on stderr
# and nothing written.
set root [file normalize [file join [file dirname [info script]] ..]]
set tmpfiles {}
proc cleanup {} { foreach f $::tmpfiles { file delete -force $f } }
proc die {msg} { cleanup; puts stderr "datasheet: [lindex [split $msg \n] 0]"; exit 2 }

set resdir [file join $root build results]; set out [file join $root build datasheet datasheet.md]
set release 0; set unmetopt {}
if {[llength $argv] % 2} { die "option '[lindex $argv end]' needs a value" }
foreach {k v} $argv {
    switch -- $k {
        -results { set resdir $v }
        -o       { set out $v }
        -release { set release $v }
        -unmet   { set unmetopt [list -unmet $v] }
        default  { die "unknown option '$k' (-results -o -release -unmet)" }
    }
}
if {$release ni {0 1}} { die "-release takes 0 or 1, got '$release'" }
set resdir [file normalize $resdir]; set out [file normalize $out]
if {[catch {source [file join $root spec spec.tcl]} err]} { die "cannot read spec/spec.tcl: $err" }

# ---- which run the results come from
# run.info: "key value" lines -> dict; malformed is bad input
proc readinfo {fn} {
    set f [open $fn]; set d {}; set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} len] || $len != 2} { close $f; die "$fn:$n: malformed line '$line' (want 'key value')" }
        dict set d {*}$line
    }
    close $f
    foreach k {commit date filter passed failed seconds cores} {
        if {![dict exists $d $k]} { die "$fn: no '$k'" }
    }
    foreach k {passed failed seconds cores} {
        if {![string is integer -strict [dict get $d $k]]} { die "$fn: '$k' is not a whole number: '[dict get $d $k]'" }
    }
    if {[catch {clock scan [dict get $d date] -format {%Y-%m-%dT%H:%MZ} -gmt 1} t]} { die "$fn: bad date '[dict get $d date]'" }
    dict set d t0 $t
    return $d
}
# newest file under dir other than skip -> {mtime path}
proc newest {dir skip} {
    set best [list 0 ""]
    foreach p [glob -nocomplain -directory $dir *] {
        if {$p eq $skip} continue
        set n [expr {[file isdirectory $p] ? [newest $p $skip] : [list [file mtime $p] $p]}]
        if {[lindex $n 0] > [lindex $best 0]} { set best $n }
    }
    return $best
}
set infofile [file join $resdir run.info]
set runinfo {}; set fresh 0
if {[file exists $infofile]} {
    set runinfo [readinfo $infofile]
    lassign [newest $resdir $infofile] tn pn
    set fresh [expr {$tn <= [file mtime $infofile]}]
}
if {$release} {
    if {![dict size $runinfo]} { die "refused: no run.info in $resdir: not a complete `make check` run (run `make check` first)" }
    if {[dict get $runinfo filter] ne "*"} { die "refused: $infofile is a partial run (filter '[dict get $runinfo filter]'), not a complete `make check`" }
    if {!$fresh} { die "refused: $pn is newer than $infofile: results changed after the `make check` run" }
}
set headcommit ""
catch { set headcommit [exec git -C $root rev-parse --short HEAD 2>/dev/null] }

# ---- the checker: statuses per row and view
proc tmpname {} { close [file tempfile fn]; lappend ::tmpfiles $fn; return $fn }
# run check_spec; exit 0 and 1 are verdicts, anything else (or text on
# stderr: an uncaught error also exits 1) is a tool failure -> stdout text
proc checker {label args} {
    set so [tmpname]; set se [tmpname]
    set rc 0
    if {[catch {exec tclsh [file join $::root tools check_spec.tcl] {*}$args >$so 2>$se} m opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        if {$rc < 0} { die "cannot run tools/check_spec.tcl: $m" }
    }
    set f [open $se]; set err [string trim [read $f]]; close $f
    if {$rc ni {0 1} || $err ne ""} {
        die "tools/check_spec.tcl $label failed (exit $rc): [expr {$err eq "" ? "no message" : $err}]"
    }
    set f [open $so]; set t [read $f]; close $f
    return $t
}
set statuses {PASS FAIL UNMET LISTED-PASS STALE WORSE}
# -> dict row -> dict status worst corner margin failing corners
proc checkview {view} {
    global resdir unmetopt spec statuses
    set tsv [tmpname]
    checker "-view $view" -results $resdir -view $view -tsv $tsv {*}$unmetopt
    set f [open $tsv]; set lines [split [string trimright [read $f] \n] \n]; close $f
    if {![string match "#*" [lindex $lines 0]]} { die "check_spec -tsv ($view): no header line" }
    set d {}; set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set fs [split $l \t]
        if {[llength $fs] != 8} { die "check_spec -tsv ($view): line $n has [llength $fs] fields, want 8" }
        lassign $fs r v st w c m fl cs
        if {![dict exists $spec $r] || $v ne $view || $st ni $statuses} { die "check_spec -tsv ($view): line $n malformed: '$l'" }
        if {$w ne "" && ![string is double -strict $w]} { die "check_spec -tsv ($view): line $n: worst '$w' is not a number" }
        dict set d $r [dict create status $st worst $w corner $c margin $m failing [split $fl ,] corners [split $cs ,]]
    }
    foreach r [dict keys $spec] { if {![dict exists $d $r]} { die "check_spec -tsv ($view): no line for row $r" } }
    return $d
}
set sch [checkview sch]
set pex [checkview pex]
set wire [checkview wire]
set listtext [string trimright [checker "-listreport 1" -listreport 1 -results $resdir {*}$unmetopt]]
if {![string match "Unmet figures*" $listtext]} { die "check_spec -listreport: unexpected output '[lindex [split $listtext \n] 0]'" }

# ---- figures
# one .res file -> dict, read once; strict, as the checker reads it
source [file join $root tools resfile.tcl]
proc res {fn} {
    if {![dict exists $::rescache $fn]} {
        if {[catch {readres $fn} d]} { die $d }
        dict set ::rescache $fn $d
    }
    dict get $::rescache $fn
}
set rescache {}
# value of key at corner in bench dir, "" when not measured
proc val {bench corner key} {
    set fn [file join $::resdir $bench $corner.res]
    if {![file exists $fn]} { return "" }
    set d [res $fn]
    expr {[dict exists $d $key] ? [dict get $d $key] : ""}
}
proc fmt {x} { if {$x eq ""} { return "–" }; format %.4g $x }
proc cell {s} { string map {| \\|} $s }
# mean and sample sigma
proc meansd {v} {
    set n [llength $v]; set s 0.0; foreach x $v { set s [expr {$s+$x}] }
    set m [expr {$s/$n}]; set q 0.0; foreach x $v { set q [expr {$q+($x-$m)**2}] }
    list $m [expr {$n > 1 ? sqrt($q/($n-1)) : 0.0}]
}
proc ismc {c} { regexp {^mc\d} $c }
# a view's status for the table
proc statcell {e} {
    if {![llength [dict get $e corners]]} { return "not run" }
    set st [dict get $e status]; set fl [dict get $e failing]
    set where [expr {[llength $fl] <= 3 ? [join $fl ", "] : "[llength $fl] of [llength [dict get $e corners]] corners"}]
    switch -- $st {
        PASS  { return PASS }
        UNMET { return "UNMET (listed) at $where" }
        FAIL  { return "**FAIL** at $where" }
        default { return "**$st**" }
    }
}
proc limcell {s} {
    lassign [dict get $s limit] kind a b
    switch -- $kind { max { return "< $a" } min { return "> $a" } range { return "$a..$b" } }
    die "spec: bad limit '[dict get $s limit]'"
}

set rows ""; set seen {}; set mcseen {}; set pexseen {}; set wireseen {}
dict for {r s} $spec {
    set b [dict get $s bench]; set k [dict get $s key]
    set e [dict get $sch $r]
    set cor {}; set mc {}; set typ ""
    foreach c [dict get $e corners] {
        set v [val $b $c $k]
        if {[ismc $c]} {
            if {$c ni $mcseen} { lappend mcseen $c }
            if {$v ne ""} { lappend mc $v }
            continue
        }
        if {$c ni {hand layout} && $c ni $seen} { lappend seen $c }
        if {$v eq ""} continue
        lappend cor $v
        if {$c in {tt_1v2_27 hand layout}} { set typ $v }
    }
    set mn [expr {[llength $cor] ? [tcl::mathfunc::min {*}$cor] : ""}]
    set mx [expr {[llength $cor] ? [tcl::mathfunc::max {*}$cor] : ""}]
    if {[llength $mc]} { lassign [meansd $mc] mm ms; set mcs "[fmt $mm] ± [fmt $ms] (n [llength $mc])" } else { set mcs "–" }
    set p [dict get $pex $r]
    foreach c [dict get $p corners] { if {$c ni $pexseen && $c ni {hand layout}} { lappend pexseen $c } }
    set pw [expr {[dict get $p worst] eq "" ? "–" : "[fmt [dict get $p worst]] ([dict get $p corner])"}]
    set wv [dict get $wire $r]
    foreach c [dict get $wv corners] { if {$c ni $wireseen && $c ni {hand layout}} { lappend wireseen $c } }
    append rows "| $r | [cell [dict get $s what]] | [cell [dict get $s brief]] | [limcell $s] | [dict get $s unit] |\
        [fmt $mn] | [fmt $typ] | [fmt $mx] | $mcs | [statcell $e] | $pw | [statcell $p] | [statcell $wv] | $b |\n"
}

# ---- the document
set gen "Generated by `tools/datasheet.tcl[expr {$release ? " -release 1" : ""}]` from `[expr {[string first $root/ $resdir] == 0 ? [string range $resdir [string length $root/] end] : $resdir}]`\
    on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC. Do not edit by hand."
if {[dict size $runinfo]} {
    set run "commit [dict get $runinfo commit], started [dict get $runinfo date]: [dict get $runinfo passed] passed / [dict get $runinfo failed] failed,\
        [dict get $runinfo seconds] s on [dict get $runinfo cores] cores"
    set rc [lindex [split [dict get $runinfo commit] +] 0]
    if {$headcommit ne "" && $rc ne $headcommit} { append run " (the tree is now at $headcommit)" }
    if {[string match *+dirty [dict get $runinfo commit]]} { append run "; the tree had uncommitted changes" }
}
if {[dict size $runinfo] && [dict get $runinfo filter] eq "*" && $fresh} {
    set src "**Source: the complete `make check` run** of $run."
} elseif {[dict size $runinfo] && [dict get $runinfo filter] eq "*"} {
    set src "**Source: a partial run:** later runs changed the results of the complete `make check` run of $run\
        (newest: `[file tail [file dirname $pn]]/[file tail $pn]`). Not a release datasheet (`make datasheet`)."
} elseif {[dict size $runinfo]} {
    set src "**Source: a partial run:** `make check` of the tests '[dict get $runinfo filter]' only, $run, on top of whatever\
        earlier results were there. Not a release datasheet (`make datasheet`)."
} else {
    set src "**Source: a partial run** (no run.info: not a `make check` run; `make` characterises the typical corner only).\
        Not a release datasheet (`make datasheet`)."
}
set md "# OPCRAB datasheet\n\n$src\n\n$gen\n\n"
append md "OPCRAB is the phase-frequency detector, differential current-steering charge pump and constant-gm bias of a DDS-referenced type-2 4th-order 1.7 GHz synthesizer, ported to SKY130 at 1.2 V.\n\n"
append md "## Pins\n\n| pin | dir | function |\n|---|---|---|\n| vdd | supply | 1.2 V (1.1–1.3 V) |\n| vss | supply | ground |\n| ref | in | reference clock, 7.824–8.176 MHz, CMOS levels |\n| div | in | divided VCO clock |\n| cpout | out | charge-pump current into the loop filter, 75 uA nominal, span 0.25–0.95 V |\n| bias | in | bias current input: trims/overrides the internal constant-gm reference; leave open for the internal reference (see cells/bias/README.md) |\n\n"
proc corlist {l} { expr {[llength $l] ? [join [lsort $l] ", "] : "none"} }
append md "## Operating conditions\n\nSupply 1.1–1.3 V, −40 to 125 C, reference near 8 MHz. Corners are named by library section (tt ss ff sf fs; `sf` is fast-N/slow-P as measured), supply and temperature.\n\n"
append md "In this result set: schematic corners [corlist $seen] and [llength $mcseen] Monte Carlo sample(s) (tt_mm, fixed seeds); post-layout (extracted R+C) corners [corlist $pexseen]; schematic with the wiring budget (sch+wire) corners [corlist $wireseen].\n\n"
append md "## Specification\n\n"
append md "min/typ/max: over the process/supply/temperature corners in the row's scope (tools/check_spec.tcl; e.g. scope tt: the tt_* corners only), Monte Carlo samples excluded; typ is tt_1v2_27 (the hand analysis or the layout for those rows). "
append md "MC: mean ± σ over the Monte Carlo samples in the row's scope (– when the scope has none). "
append md "sch / pex / sch+wire status: the checker's verdict on the schematic, on the extracted netlist and on the schematic with the wiring budget of cells/*/wires.spice: PASS, FAIL (at the corners named), UNMET (listed in spec/unmet.tcl and failing only where listed), or a list error (LISTED-PASS, STALE, WORSE); \"not run\" when the view has no corner of the row's scope. "
append md "Post-layout worst: the least-margin figure on the extracted netlist and its corner (the hand-analysis and layout rows read the same figures in every view).\n\n"
append md "| row | what | brief | limit | unit | min | typ | max | MC mean ± σ | sch status | post-layout worst | pex status | sch+wire status | bench |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
append md $rows
append md "\n## Unmet figures\n\nThe one list of figures not yet met (`spec/unmet.tcl`), with this result set's figures (`tools/check_spec.tcl -listreport 1`):\n\n```\n$listtext\n```\n"
# hand analysis and lock
set hf [file join $resdir analysis hand.res]
if {[file exists $hf]} {
    set h [res $hf]
    append md "\n## Loop (hand analysis, paper's filter, N = 212, 75 uA, kvco 3.05e9 rad/V)\n\n| figure | value |\n|---|---|\n"
    foreach {k lab} {fc_kHz "unity-gain frequency (kHz)" pm_deg "phase margin (deg)" f3db_kHz "closed-loop −3 dB (kHz)" bw2_kHz "2nd-order −3 dB (kHz), paper 52" peak_dB "peaking (dB)" L_cp_600k "L_CP at 600 kHz (dBc/Hz)" L_cp_3M "L_CP at 3 MHz (dBc/Hz)" L_tot_600k "total at 600 kHz (dBc/Hz), mask −116" L_tot_3M "total at 3 MHz (dBc/Hz), mask −132" filter_area_mm2 "filter C on MIM (mm²), paper 1.5"} {
        if {[dict exists $h $k]} { append md "| $lab | [fmt [dict get $h $k]] |\n" }
    }
}
set lock ""
foreach b {lock lock+pex lock_va} lab {"transistor-level" "transistor-level, extracted" "Verilog-A model"} {
    set f [file join $resdir $b tt_1v2_27.res]
    if {![file exists $f]} continue
    set d [res $f]
    set g {}; foreach k {tlock_us static_phase_ps spur_dBc iq_lock_uA} { lappend g [expr {[dict exists $d $k] ? [fmt [dict get $d $k]] : "–"}] }
    append lock "| $lab | [join $g { | }] |\n"
}
if {$lock ne ""} {
    append md "\n## Closed-loop lock (ref 8.000 → 8.040 MHz; behavioural VCO/212; tt_1v2_27)\n\n| model | lock to 20 kHz (us) | static phase error (ps) | spur est. (dBc) | Iq (uA) |\n|---|---|---|---|---|\n$lock"
    append md "\nThe paper reports 150 us to lock within 20 kHz (for its own step); compared, not a pass mark.\n"
}
# plots: plots/ beside the result directory (build/plots, drawn by
# tools/plots.tcl from build/run); a release takes only those drawn after its
# run started
set plots {}; set old 0
foreach png [lsort [glob -nocomplain [file join [file dirname $resdir] plots *.png]]] {
    if {[file size $png] >= 150000} continue
    if {$release && [file mtime $png] < [dict get $runinfo t0]} { incr old; continue }
    lappend plots $png
}
if {[llength $plots] || $old} {
    append md "\n## Plots\n\n"
    foreach p $plots { set p [file tail $p]; append md "!\[$p\](img/$p)\n\n" }
    if {$old} { append md "$old plot(s) in [file tail [file dirname $resdir]]/plots predate this run and are left out (tools/plots.tcl draws them from the run's waveforms).\n" }
}
set lf [file join $resdir layout layout.res]
if {[file exists $lf]} {
    append md "\n## Layout\n\n"
    dict for {k v} [res $lf] { append md "- $k: [fmt $v]\n" }
}
append md "\n## How each figure is measured\n\nEach row names its bench in `bench/`; see the comment at the top of the bench, and `spec/rationale.md` for the limits.\n"

# ---- write: plots, then the document through a temporary name, so a
# failure leaves no half-written datasheet
if {[catch {
    file mkdir [file dirname $out]
    if {[llength $plots]} {
        set imgdir [file join [file dirname $out] img]; file mkdir $imgdir
        foreach p $plots { file copy -force $p $imgdir }
    }
    set f [open $out.tmp w]; puts -nonewline $f $md; close $f
    file rename -force $out.tmp $out
} err]} { file delete -force $out.tmp; die "cannot write $out: $err" }
cleanup
puts "datasheet: wrote $out"
