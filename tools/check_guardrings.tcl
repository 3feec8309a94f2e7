#!/usr/bin/env tclsh
# Prove from a layout that the required guard rings are present and closed.
#
#   tclsh tools/check_guardrings.tcl CELL ?-dir DIR? ?-spice FILE?
#
# Reads DIR/CELL.mag (and the .mag files of its subcells) as written by
# Magic, and the schematic.  Required (derived from the schematic, not from
# the generator):
#  * every matched group (tools/lay/netlist.tcl nl::groups: same model, L,
#    finger W, bulk, sharing a gate or a non-supply source) is enclosed by a
#    closed ring of substrate taps of its own kind (p+ tap around nfets, n+
#    tap around pfets) lying within 1.5 um + L of the group's devices;
#  * every device lies inside some closed tap ring;
#  * in a cell mixing digital (tools/lay/config.tcl) and analog devices, each
#    part is enclosed by its own closed tap ring (within 1.25 um of its row
#    rings no point is reachable from outside) and no tap-free path joins the
#    two parts.
# "Closed" is decided by a flood fill over the tap-free area on a grid made of
# the tap rectangles' edges.  Last line: GUARDRINGS PASS or GUARDRINGS FAIL.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools lay netlist.tcl]
source [file join $root tools lay config.tcl]
set cell [lindex $argv 0]
array set o [list -dir [file join $root build layout $cell] -spice [file join $root cells $cell $cell.spice]]
array set o [lrange $argv 1 end]

# ---- read the layout: instances (top level) and tap rectangles (all levels)
set ::taps {}   ;# list of {kind x1 y1 x2 y2}, kind p or n
set ::insts {}  ;# name -> bbox
proc xf {t x y} { lassign $t a b c d e f; list [expr {$a*$x+$b*$y+$c}] [expr {$d*$x+$e*$y+$f}] }
proc xrect {t r} {
    lassign $r x1 y1 x2 y2
    lassign [xf $t $x1 $y1] a b; lassign [xf $t $x2 $y2] c d
    list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
proc compose {t u} {
    # apply u (child) then t (parent)
    lassign $t a b c d e f; lassign $u A B C D E F
    list [expr {$a*$A+$b*$D}] [expr {$a*$B+$b*$E}] [expr {$a*$C+$b*$F+$c}] \
         [expr {$d*$A+$e*$D}] [expr {$d*$B+$e*$E}] [expr {$d*$C+$e*$F+$f}]
}
proc readmag {name t top {path ""}} {
    set fn [file join $::o(-dir) $name.mag]
    # kit cells (fixed devices) are read from their library, as Magic does
    if {![file exists $fn] && $path ne ""} {
        set fn [file join [string map [list {$PDKPATH} $::env(PDK_ROOT)/sky130A] $path] $name.mag]
    }
    if {![file exists $fn]} { error "missing layout file $fn" }
    set f [open $fn]; set lines [split [read $f] \n]; close $f
    set layer ""; set use ""
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?} $l -> uc un up]} { set use [list $uc $un $up]; continue }
        if {[regexp {^transform (.*)$} $l -> ut]} { continue }
        if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d] && $use ne ""} {
            set tt [compose $t $ut]
            if {$top} { dict set ::insts [lindex $use 1] [xrect $tt [list $a $b $c $d]] }
            readmag [lindex $use 0] $tt 0 [lindex $use 2]
            set use ""; continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            switch -glob -- $layer {
                psubdiff* - mvpsubdiff* { lappend ::taps [list p {*}[xrect $t [list $a $b $c $d]]] }
                nsubdiff* - mvnsubdiff* { lappend ::taps [list n {*}[xrect $t [list $a $b $c $d]]] }
            }
        }
    }
}
readmag $cell {1 0 0 0 1 0} 1
set U 200.0
set M [expr {int(1.5*$U)}]

# ---- grid flood fill
# fill over tap-free cells of window w from seed cells; kinds: taps that block
# returns dict with grid info and the reached set
proc grid {w kinds} {
    lassign $w X1 Y1 X2 Y2
    set xs [list $X1 $X2]; set ys [list $Y1 $Y2]; set rs {}
    foreach t $::taps {
        lassign $t k a b c d
        if {$k ni $kinds || $c <= $X1 || $a >= $X2 || $d <= $Y1 || $b >= $Y2} continue
        set a [expr {max($a,$X1)}]; set c [expr {min($c,$X2)}]; set b [expr {max($b,$Y1)}]; set d [expr {min($d,$Y2)}]
        lappend xs $a $c; lappend ys $b $d; lappend rs [list $a $b $c $d]
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    for {set i 0} {$i < [llength $xs]} {incr i} { set xi([lindex $xs $i]) $i }
    for {set j 0} {$j < [llength $ys]} {incr j} { set yi([lindex $ys $j]) $j }
    set blk {}
    foreach r $rs {
        lassign $r a b c d
        for {set i $xi($a)} {$i < $xi($c)} {incr i} { for {set j $yi($b)} {$j < $yi($d)} {incr j} { dict set blk $i,$j 1 } }
    }
    return [list xs $xs ys $ys nx $nx ny $ny blk $blk]
}
proc fill {g seeds} {
    set nx [dict get $g nx]; set ny [dict get $g ny]; set blk [dict get $g blk]
    set seen {}; set q {}
    foreach s $seeds { if {![dict exists $blk $s] && ![dict exists $seen $s]} { dict set seen $s 1; lappend q $s } }
    while {[llength $q]} {
        set nq {}
        foreach s $q {
            lassign [split $s ,] i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i+$di}]; set b [expr {$j+$dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                if {[dict exists $blk $a,$b] || [dict exists $seen $a,$b]} continue
                dict set seen $a,$b 1; lappend nq $a,$b
            }
        }
        set q $nq
    }
    return $seen
}
proc border {g} {
    set nx [dict get $g nx]; set ny [dict get $g ny]; set s {}
    for {set i 0} {$i < $nx} {incr i} { lappend s $i,0 $i,[expr {$ny-1}] }
    for {set j 0} {$j < $ny} {incr j} { lappend s 0,$j [expr {$nx-1}],$j }
    return $s
}
# cells of g overlapping rectangle r
proc cells_in {g r} {
    lassign $r a b c d; set xs [dict get $g xs]; set ys [dict get $g ys]; set out {}
    for {set i 0} {$i < [dict get $g nx]} {incr i} {
        if {[lindex $xs $i+1] <= $a || [lindex $xs $i] >= $c} continue
        for {set j 0} {$j < [dict get $g ny]} {incr j} {
            if {[lindex $ys $j+1] > $b && [lindex $ys $j] < $d} { lappend out $i,$j }
        }
    }
    return $out
}
proc grow {r m} { lassign $r a b c d; list [expr {$a-$m}] [expr {$b-$m}] [expr {$c+$m}] [expr {$d+$m}] }
proc ubox {rs} {
    set a 1e18; set b 1e18; set c -1e18; set d -1e18
    foreach r $rs { lassign $r p q s t; set a [expr {min($a,$p)}]; set b [expr {min($b,$q)}]; set c [expr {max($c,$s)}]; set d [expr {max($d,$t)}] }
    list [expr {int($a)}] [expr {int($b)}] [expr {int($c)}] [expr {int($d)}]
}
proc reached {seen cells} { foreach c $cells { if {[dict exists $seen $c]} { return 1 } }; return 0 }

set nfail 0
proc report {ok what} { if {!$ok} { incr ::nfail }; puts [format "  %-4s %s" [expr {$ok ? "ok" : "FAIL"}] $what] }

# ---- requirements from the schematic
set devs [nl::flatten [nl::read $o(-spice)] $cell]
set D {}; foreach d $devs { dict set D [dict get $d name] $d }
proc units_of {dev} { set out {}; dict for {n b} $::insts { if {[string match "${dev}__*" $n]} { lappend out $b } }; return $out }
# MIM capacitors (met3/met4 over field) are no substrate devices: no ring
set capinst {}
foreach d $devs { if {[dict get $d type] eq "cap"} { foreach n [dict keys $::insts] { if {[string match "[dict get $d name]__*" $n]} { dict set capinst $n 1 } } } }
set devs [lmap d $devs { if {[dict get $d type] eq "cap"} continue; set d }]
foreach n [dict keys $capinst] { dict unset ::insts $n }
set digital $lay::digital
if {$cell in $digital} { foreach d $devs { lappend digital [dict get $d origin] } }
set an {}; set dg {}
foreach d $devs { if {[dict get $d origin] in $digital} { lappend dg $d } else { lappend an $d } }
puts "guard rings of $cell: [llength $devs] devices, [dict size $::insts] instances, [llength $::taps] tap rectangles"
set nmatched 0
foreach grp [nl::groups $an $lay::supplies] {
    set bbs {}; set missing {}
    foreach n $grp { set u [units_of $n]; if {![llength $u]} { lappend missing $n }; lappend bbs {*}$u }
    if {[llength $missing]} { report 0 "group {$grp}: no layout instances for $missing"; continue }
    set kind [nl::kind [dict get $D [lindex $grp 0] model]]
    set tk [expr {$kind eq "n" ? "p" : "n"}]
    set reg [ubox $bbs]
    set ml 0; foreach n $grp { set ml [expr {max($ml, [dict get $D $n l])}] }
    set g [grid [grow $reg [expr {$M + int($ml*$U)}]] [list $tk]]
    set seen [fill $g [border $g]]
    report [expr {![reached $seen [cells_in $g $reg]]}] "matched group {$grp}: closed [expr {$tk eq "p" ? "p+" : "n+"}] tap ring within 1.5 um + L"
    incr nmatched
}
# every device inside some closed ring
# window: every instance and every tap (rings may lie far out), plus 5 um
set all [ubox [concat [dict values $::insts] [lmap t $::taps {lrange $t 1 end}]]]
set W [grow $all [expr {int(5*$U)}]]
set g [grid $W {p n}]
set seen0 [fill $g [border $g]]
set open {}
dict for {n b} $::insts { if {[reached $seen0 [cells_in $g $b]]} { lappend open $n } }
report [expr {[dict size $::insts] >= [llength $devs]}] "layout has device instances"
report [expr {![llength $open]}] "every device inside a closed tap ring[expr {[llength $open] ? ": not $open" : ""}]"
# digital / analog separation
if {[llength $an] && [llength $dg]} {
    set parts {}
    foreach {pn pd} [list digital $dg analog $an] {
        set bbs {}
        foreach d $pd { lappend bbs {*}[units_of [dict get $d name]] }
        set band [cells_in $g [grow [ubox $bbs] [expr {int(1.25*$U)}]]]
        dict set parts $pn $band
        report [expr {![reached $seen0 $band]}] "$pn part enclosed by its own closed tap ring"
    }
    set s1 [fill $g [dict get $parts digital]]
    report [expr {![reached $s1 [dict get $parts analog]]}] "no tap-free path between digital and analog parts"
}
puts "  ($nmatched matched groups)"
puts "GUARDRINGS [expr {$nfail ? "FAIL" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
