# PEX post-processing for tools/layout.tcl (OPCRAB).
# SPICE number with scale suffix (1.19k, 2.5u, 3meg) as a double
proc spnum {v} {
    if {[string is double -strict $v]} { return $v }
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|mil|[tgkmunpfa])} $v -> x s]} { error "not a SPICE number: '$v'" }
    set k [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $s]]
    return [expr {$x*$k}]
}
# Parallel transistors of an extracted netlist merged into one device with M,
# keeping each node's total junction area and perimeter (ad/as/pd/ps summed
# over the group and written per device, ngspice multiplies them by M).
# Magic's own `ext2spice merge conservative` kept the first finger's values:
# the pump's tail nodes came out with 2.8x their junction area (288 um2
# against 103), other nodes with 0.7x.  Drain and source may be swapped.
# Returns {text ndev_before ndev_after}.
proc pexmerge {t} {
    set order {}; set grp {}
    set out {}
    foreach l [split $t \n] {
        if {![regexp {^([Xx]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $l -> nm d g s b mdl pr]} {
            lappend out $l; continue
        }
        set p [dict create ad 0 as 0 pd 0 ps 0 m 1]
        foreach kv $pr {
            if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] [expr {[string tolower $k] in {ad as pd ps m} ? [spnum $v] : $v}] }
        }
        if {![dict exists $p w] || ![dict exists $p l]} { lappend out $l; continue }
        set m [dict get $p m]
        set sw [expr {[string compare $d $s] > 0}]
        if {$sw} { lassign [list $s $d] d s }
        set key [list $mdl $d $g $s $b [dict get $p w] [dict get $p l]]
        if {![dict exists $grp $key]} {
            dict set grp $key [dict create name $nm m 0 ad 0 as 0 pd 0 ps 0]
            lappend out "@@[llength $order]"; lappend order $key
        }
        set e [dict get $grp $key]
        # area/perimeter of this device, both fingers' sides, as totals
        set ad [expr {$m*[dict get $p ad]}]; set as [expr {$m*[dict get $p as]}]
        set pd [expr {$m*[dict get $p pd]}]; set ps [expr {$m*[dict get $p ps]}]
        if {$sw} { lassign [list $as $ad $ps $pd] ad as pd ps }
        foreach k {ad as pd ps} { dict set e $k [expr {[dict get $e $k] + [set $k]}] }
        dict set e m [expr {[dict get $e m] + $m}]
        dict set grp $key $e
    }
    set n0 0
    set res {}
    foreach l $out {
        if {[regexp {^@@(\d+)$} $l -> i]} {
            set key [lindex $order $i]; set e [dict get $grp $key]
            lassign $key mdl d g s b w ll
            set m [dict get $e m]
            set f {}
            foreach k {ad pd as ps} { lappend f "$k=[format %.12g [expr {[dict get $e $k]/double($m)}]]" }
            set line "[dict get $e name] $d $g $s $b $mdl [join $f] w=$w l=$ll"
            if {$m != 1} { append line " M=$m" }
            lappend res $line
        } else { lappend res $l }
    }
    return [join $res \n]
}
# total junction area per node (ad/as times M): the merge must keep it
proc pexarea {t} {
    set a {}
    foreach l [split $t \n] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet\S*\s+(.*)$} $l -> d s pr]} continue
        set p [dict create ad 0 as 0 m 1]
        foreach kv $pr { if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] [expr {[string tolower $k] in {ad as pd ps m} ? [spnum $v] : $v}] } }
        set m [dict get $p m]
        dict set a $d [expr {([dict exists $a $d] ? [dict get $a $d] : 0) + $m*[dict get $p ad]}]
        dict set a $s [expr {([dict exists $a $s] ? [dict get $a $s] : 0) + $m*[dict get $p as]}]
    }
    return $a
}
