# PEX post-processing for tools/layout.tcl (OPCRAB).
# SPICE number with scale suffix (1.19k, 2.5u, 3meg) as a double
proc spnum {v} {
    if {[string is double -strict $v]} { return $v }
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|mil|[tgkmunpfa])} $v -> x s]} { error "not a SPICE number: '$v'" }
    set k [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $s]]
    return [expr {$x*$k}]
}
# One transistor line of an extracted netlist as a dict: name d g s b model
# and its parameters (lower-case keys; ad as pd ps m as numbers, default 0
# and m 1).  "" for any other line.
proc fetline {l} {
    if {![regexp {^([Xx]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $l -> nm d g s b mdl pr]} {
        return ""
    }
    set p [dict create name $nm d $d g $g s $s b $b model $mdl ad 0 as 0 pd 0 ps 0 m 1]
    foreach kv $pr {
        if {![regexp {^(\w+)=(\S+)$} $kv -> k v]} continue
        set k [string tolower $k]
        dict set p $k [expr {$k in {ad as pd ps m} ? [spnum $v] : $v}]
    }
    return $p
}
# Parallel transistors of an extracted netlist merged into one device with M,
# keeping each node's total junction area and perimeter (ad/as/pd/ps summed
# over the group and written per device, ngspice multiplies them by M).
# Magic's own `ext2spice merge conservative` kept the first finger's values:
# the pump's tail nodes came out with 2.8x their junction area (288 um2
# against 103), other nodes with 0.7x.  Drain and source may be swapped.
# Returns the merged netlist text.
proc pexmerge {t} {
    set order {}; set grp {}
    set out {}
    foreach l [split $t \n] {
        set p [fetline $l]
        if {$p eq "" || ![dict exists $p w] || ![dict exists $p l]} { lappend out $l; continue }
        set m [dict get $p m]
        lassign [lmap k {d s ad as pd ps} { dict get $p $k }] d s ad as pd ps
        if {[string compare $d $s] > 0} { lassign [list $s $d $as $ad $ps $pd] d s ad as pd ps }
        set key [list [dict get $p model] $d [dict get $p g] $s [dict get $p b] [dict get $p w] [dict get $p l]]
        if {![dict exists $grp $key]} {
            dict set grp $key [dict create name [dict get $p name] m 0 ad 0 as 0 pd 0 ps 0]
            lappend out "@@[llength $order]"; lappend order $key
        }
        # totals of the group: this device's values times its own M
        foreach k {ad as pd ps} {
            dict set grp $key $k [expr {[dict get $grp $key $k] + $m*[set $k]}]
        }
        dict set grp $key m [expr {[dict get $grp $key m] + $m}]
    }
    set res {}
    foreach l $out {
        if {![regexp {^@@(\d+)$} $l -> i]} { lappend res $l; continue }
        set key [lindex $order $i]; set e [dict get $grp $key]
        lassign $key mdl d g s b w ll
        set m [dict get $e m]
        set f [lmap k {ad pd as ps} { format "%s=%.12g" $k [expr {[dict get $e $k]/double($m)}] }]
        set line "[dict get $e name] $d $g $s $b $mdl [join $f] w=$w l=$ll"
        if {$m != 1} { append line " M=$m" }
        lappend res $line
    }
    return [join $res \n]
}
# total junction area per node (ad/as times M)
proc pexarea {t} {
    set a {}
    foreach l [split $t \n] {
        set p [fetline $l]
        if {$p eq ""} continue
        foreach {n k} [list [dict get $p d] ad [dict get $p s] as] {
            set v [expr {[dict get $p m]*[dict get $p $k]}]
            dict set a $n [expr {[dict exists $a $n] ? [dict get $a $n] + $v : $v}]
        }
    }
    return $a
}
# nodes whose junction area differs between two netlists (relative 1e-6):
# the merge must leave none.  Returns {node before after ...}.
proc pexarea_diff {before after} {
    set a0 [pexarea $before]; set a1 [pexarea $after]
    set bad {}
    foreach n [lsort -unique [concat [dict keys $a0] [dict keys $a1]]] {
        set v [expr {[dict exists $a0 $n] ? [dict get $a0 $n] : 0}]
        set w [expr {[dict exists $a1 $n] ? [dict get $a1 $n] : 0}]
        if {abs($v-$w) > 1e-6*max(1.0,$v)} { lappend bad $n $v $w }
    }
    return $bad
}
