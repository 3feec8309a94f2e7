# OPCRAB layout: netlist reader, flattener and device grouping (plain Tcl,
# used by the Magic generator engine and by the checkers under tclsh).
namespace eval nl {}

# number with optional SPICE suffix; layout values are in microns
proc nl::num {v {params {}}} {
    set v [string tolower [string trim $v "'\{\} "]]
    if {[dict exists $params $v]} { return [nl::num [dict get $params $v] $params] }
    if {[regexp {^[a-z_]\w*$} $v]} { error "nl: parameter '$v' has no value (schematic not final?)" }
    if {[string is double -strict $v]} { return $v }
    if {[regexp {^([-+0-9.e]+)(u|n|p|m|k)$} $v -> n s]} {
        # W/L in the sky130 models are microns; accept an explicit 'u'
        if {$s eq "u"} { return $n }
    }
    error "nl: cannot read value '$v' (plain microns expected)"
}

# read all .subckt blocks of a file -> dict name -> {ports {...} elems {...}}
proc nl::read {file} {
    set f [open $file]; set txt [::read $f]; close $f
    set lines {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[set i [string first ";" $l]] >= 0} { set l [string trim [string range $l 0 $i-1]] }
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set subs {}; set cur ""; set params {}
    foreach l $lines {
        set l [string tolower $l]
        regsub -all {\s*=\s*} $l = l
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq ".param"} {
            foreach t [lrange $w 1 end] { if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params $k $v } }
            continue
        }
        if {[lindex $w 0] eq ".subckt"} {
            set cur [lindex $w 1]; set ports {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
            dict set subs $cur [dict create ports $ports elems {}]
        } elseif {[lindex $w 0] eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string index $l 0] ne "."} {
            set nodes {}; set params {}
            foreach t [lrange $w 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params $k $v } else { lappend nodes $t }
            }
            set e [dict create name [lindex $w 0] model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
            dict with subs $cur { lappend elems $e }
        }
    }
    dict set subs _params $params
    return $subs
}

# flatten cell `top` of dict `subs`; returns list of device dicts
#   name model d g s b w l nf m origin (origin: cell the device came from)
proc nl::flatten {subs top {prefix ""} {map {}} {origin ""}} {
    if {![dict exists $subs $top]} { error "nl: no subckt '$top'" }
    set P [expr {[dict exists $subs _params] ? [dict get $subs _params] : {}}]
    if {$origin eq ""} { set origin $top }
    set devs {}
    foreach e [dict get $subs $top elems] {
        set nodes {}
        foreach n [dict get $e nodes] {
            if {[dict exists $map $n]} { lappend nodes [dict get $map $n] } \
            elseif {$n in {0 gnd}} { lappend nodes $n } \
            else { lappend nodes $prefix$n }
        }
        set model [dict get $e model]; set name [dict get $e name]
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            if {[llength $nodes] != 4} { error "nl: $name needs 4 nodes" }
            set p [dict get $e params]
            foreach k {nf m mult} { if {![dict exists $p $k]} { dict set p $k 1 } }
            lassign $nodes d g s b
            lappend devs [dict create name $prefix$name model $model type fet d $d g $g s $s b $b \
                w [nl::num [dict get $p w] $P] l [nl::num [dict get $p l] $P] \
                nf [nl::num [dict get $p nf] $P] m [expr {int([nl::num [dict get $p m] $P]*[nl::num [dict get $p mult] $P])}] \
                origin $origin]
        } elseif {[regexp {^sky130_fd_pr__res_(x?high)_po_(\d)p(\d+)$} $model -> - wi wf]} {
            # precision poly resistor: fixed width from the model name, L
            # from the netlist; nodes r1 r2 body, stored as d=r1 s=r2 b=body
            if {[llength $nodes] != 3} { error "nl: $name needs 3 nodes" }
            set p [dict get $e params]
            foreach k {m mult} { if {![dict exists $p $k]} { dict set p $k 1 } }
            if {[dict exists $p w] && abs([nl::num [dict get $p w] $P] - "$wi.$wf") > 0.01} {
                error "nl: $name: w differs from the fixed width of $model"
            }
            lassign $nodes r1 r2 b
            lappend devs [dict create name $prefix$name model $model type res d $r1 g "" s $r2 b $b \
                w [format %.2f $wi.$wf] l [nl::num [dict get $p l] $P] nf 1 \
                m [expr {int([nl::num [dict get $p m] $P]*[nl::num [dict get $p mult] $P])}] \
                origin $origin]
        } elseif {[regexp {^sky130_fd_pr__pnp_05v5_w\dp\d+l\dp\d+$} $model]} {
            # vertical PNP (fixed kit device): nodes c b e; collector is the
            # substrate, so it is also the bulk (b) for the ring logic; the
            # base is stored as bs
            if {[llength $nodes] != 3} { error "nl: $name needs 3 nodes" }
            set p [dict get $e params]
            foreach k {m mult} { if {![dict exists $p $k]} { dict set p $k 1 } }
            lassign $nodes c bs em
            lappend devs [dict create name $prefix$name model $model type bjt c $c bs $bs e $em \
                d $c g $bs s $em b $c w 0 l 0 nf 1 \
                m [expr {int([nl::num [dict get $p m] $P]*[nl::num [dict get $p mult] $P])}] \
                origin $origin]
        } elseif {[regexp {^sky130_fd_pr__cap_mim_m3_[12]$} $model]} {
            # MIM capacitor: nodes c0 (top plate, met4) c1 (bottom plate,
            # met3), stored as d=c0 s=c1; no bulk (it sits over field)
            if {[llength $nodes] != 2} { error "nl: $name needs 2 nodes" }
            set p [dict get $e params]
            foreach k {m mult} { if {![dict exists $p $k]} { dict set p $k 1 } }
            lassign $nodes c0 c1
            lappend devs [dict create name $prefix$name model $model type cap d $c0 g "" s $c1 b "" \
                w [nl::num [dict get $p w] $P] l [nl::num [dict get $p l] $P] nf 1 \
                m [expr {int([nl::num [dict get $p m] $P]*[nl::num [dict get $p mult] $P])}] \
                origin $origin]
        } elseif {[dict exists $subs $model]} {
            set ports [dict get $subs $model ports]
            if {[llength $ports] != [llength $nodes]} { error "nl: $name: pin count of $model" }
            set m2 {}
            foreach p $ports n $nodes { dict set m2 $p $n }
            # a digital cell (tools/lay/config.tcl) nested in another keeps its own
            # origin, so the engine still lays it out in the digital section
            set dig [expr {[info exists ::lay::digital] ? $::lay::digital : {}}]
            set o [expr {$prefix eq "" || $model in $dig ? $model : $origin}]
            lappend devs {*}[nl::flatten $subs $model "$prefix${name}_" $m2 $o]
        } else {
            error "nl: unsupported element $name (model $model) in $top"
        }
    }
    return $devs
}

proc nl::kind {model} { return [expr {[string match *__pfet* $model] ? "p" : "n"}] }
proc nl::isres {model} { return [string match *__res_* $model] }
proc nl::unitw {d} { return [format %.3f [expr {[dict get $d w]/double([dict get $d nf])}]] }

# matched groups: devices of one model, L, unit W and bulk that share a gate
# net, or a source net that is not a supply.  Returns list of lists of
# device names with at least two members (order of first appearance).
proc nl::groups {devs supplies} {
    set fd {}
    foreach d $devs { if {[dict get $d type] eq "fet"} { lappend fd $d } }
    set devs $fd
    set n [llength $devs]
    for {set i 0} {$i < $n} {incr i} { set par($i) $i }
    proc ::nl::_find {i} { upvar 1 par par; while {$par($i) != $i} { set i $par($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $devs $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set b [lindex $devs $j]
            if {[dict get $a model] ne [dict get $b model] || [dict get $a l] != [dict get $b l]
                || [nl::unitw $a] != [nl::unitw $b] || [dict get $a b] ne [dict get $b b]} continue
            set sg [expr {[dict get $a g] eq [dict get $b g]}]
            set ss [expr {[dict get $a s] eq [dict get $b s] && [dict get $a s] ni $supplies}]
            if {$sg || $ss} { set par([_find $j]) [_find $i] }
        }
    }
    set out {}; set seen {}
    for {set i 0} {$i < $n} {incr i} {
        set r [_find $i]
        dict lappend seen $r [dict get [lindex $devs $i] name]
    }
    dict for {r names} $seen { if {[llength $names] >= 2} { lappend out $names } }
    return $out
}

# layout units of a device: {count unit_width}.  Each of m*nf fingers is one
# unit of W/nf, folded into k equal parallel units when W/nf exceeds wmax.
proc nl::units {d {wmax 1e9}} {
    set n [expr {[dict get $d m]*int([dict get $d nf])}]
    if {[dict get $d type] ne "fet"} { return [list $n [dict get $d w]] }
    set uw [expr {[dict get $d w]/double([dict get $d nf])}]
    set k [expr {max(1, int(ceil($uw/$wmax - 1e-9)))}]
    # prefer a fold count that keeps the finger width on the 5 nm grid
    # exactly; else the fewest folds, each finger width rounded to the grid
    # (the kit generator draws on that grid anyway; the summed W then
    # differs by less than k x 2.5 nm, far inside netgen's 1 % tolerance,
    # and the finger check compares the drawn width)
    set k0 $k
    for {set j $k0} {$j < $k0+4} {incr j} {
        set q [expr {$uw*200.0/$j}]
        if {abs($q - round($q)) < 1e-6} { set k $j; break }
    }
    set fw [expr {round($uw*200.0/$k)/200.0}]
    if {$k > 1 && $fw > $wmax + 1e-9} { set fw [expr {floor($uw*200.0/$k)/200.0}] }
    return [list [expr {$n*$k}] [format %.3f $fw]]
}
proc nl::iscap {model} { return [string match *__cap_mim_* $model] }
