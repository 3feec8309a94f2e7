#!/usr/bin/env tclsh
# Wiring-budget overlay for the sch+wire view (run_bench.tcl -view wire).
# cells/<cell>/wires.spice holds capacitors to vss on named nets of the
# cell's subckts: the wiring the layout is allowed, simulated before it exists.
#
#   * free comments
#   *@wires SUBCKT              opens a group for .subckt SUBCKT
#   cwNAME NET vss VALUE        VALUE: number, optionally with f or p suffix
#
# wires::apply inserts each group's lines just before its subckt's .ends.
# Every mistake is an error "FILE:LINE: ..." on the overlay: a budget that
# silently lands nowhere would make the view pass for the wrong reason.
#
#   tclsh tools/wires.tcl NETLIST OVERLAY ?OUT?   (OUT default: stdout)
namespace eval wires {}

# fields of a line, inline comments (; and whitespace-$) dropped
proc wires::fields {line} {
    regsub {;.*$} $line "" line
    regsub {\s\$.*$} $line "" line
    regsub -all {\s*=\s*} $line = line
    regexp -all -inline {\S+} $line
}

# netlist text -> dict of subckts (lower-case name) -> dict
#   line (of .subckt), ends (0-based physical line of .ends), ports, nodes, names
# Nodes of device lines: R/C the two after the name; M/X every field after
# the name that is not key=value, except the last (model or subckt name).
proc wires::subckts {text netname} {
    set phys [split $text \n]
    # logical lines: {first physical index, joined text}; + continues the
    # last line that is not a comment (as ngspice reads it)
    set log {}; set last -1
    for {set i 0} {$i < [llength $phys]} {incr i} {
        set l [lindex $phys $i]
        if {[string index $l 0] eq "+" && $last >= 0} {
            lset log $last 1 "[lindex $log $last 1] [string range $l 1 end]"
            continue
        }
        lappend log [list $i $l]
        if {[string index [string trim $l] 0] ne "*"} { set last [expr {[llength $log]-1}] }
    }
    set subs {}; set stack {}
    foreach li $log {
        lassign $li i l
        set f [fields $l]
        if {![llength $f]} continue
        set k [string tolower [lindex $f 0]]
        if {[string index $k 0] eq "*"} continue
        if {$k eq ".subckt"} {
            set name [string tolower [lindex $f 1]]
            if {$name eq ""} { error "$netname:[expr {$i+1}]: .subckt without a name" }
            if {[dict exists $subs $name]} { error "$netname:[expr {$i+1}]: subckt '[lindex $f 1]' defined twice" }
            set ports {}
            foreach p [lrange $f 2 end] {
                if {[string first = $p] >= 0 || [string tolower $p] eq "params:"} break
                lappend ports [string tolower $p]
            }
            dict set subs $name [dict create line [expr {$i+1}] ends -1 ports $ports nodes {} names {}]
            lappend stack $name
            continue
        }
        if {$k eq ".ends"} {
            if {![llength $stack]} { error "$netname:[expr {$i+1}]: .ends without .subckt" }
            dict set subs [lindex $stack end] ends $i
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {![llength $stack] || [string index $k 0] eq "."} continue
        set cur [lindex $stack end]
        set d [dict get $subs $cur]
        dict lappend d names $k
        switch -- [string index $k 0] {
            r - c { set ns [lrange $f 1 2] }
            m - x {
                set ns {}
                foreach t [lrange $f 1 end] {
                    if {[string first = $t] < 0 && [string tolower $t] ne "params:"} { lappend ns $t }
                }
                set ns [lrange $ns 0 end-1]
            }
            default { set ns {} }
        }
        foreach n $ns { dict lappend d nodes [string tolower $n] }
        dict set subs $cur $d
    }
    if {[llength $stack]} {
        error "$netname:[dict get $subs [lindex $stack end] line]: .subckt [lindex $stack end] has no .ends"
    }
    return $subs
}

# netlist text + overlay file -> netlist text with the overlay inserted;
# netname and ovname name the two files in messages
proc wires::apply {text overlay {netname netlist} {ovname ""}} {
    if {$ovname eq ""} { set ovname $overlay }
    if {[catch {open $overlay} f]} { error "$ovname: cannot read: $f" }
    set ov [read $f]; close $f
    set subs [subckts $text $netname]
    set ins {}; set group ""; set n 0
    foreach line [split $ov \n] {
        incr n
        set where "$ovname:$n"
        set t [string trim $line]
        if {$t eq ""} continue
        if {[regexp -nocase {^\*@wires(\s.*)?$} $t -> rest]} {
            set g [regexp -all -inline {\S+} $rest]
            if {[llength $g] != 1} { error "$where: want '*@wires SUBCKT', got '$t'" }
            set group [string tolower $g]
            if {![dict exists $subs $group]} { error "$where: subckt '$g' is not in $netname" }
            continue
        }
        if {[string index $t 0] eq "*"} continue
        set f [regexp -all -inline {\S+} $t]
        if {[llength $f] != 4 || ![string match -nocase cw* [lindex $f 0]]} {
            error "$where: not a wiring capacitor line '$t' (want 'cwNAME NET vss VALUE')"
        }
        if {$group eq ""} { error "$where: capacitor line before any '*@wires SUBCKT' line" }
        lassign $f el net gnd val
        set d [dict get $subs $group]
        if {[string tolower $el] in [dict get $d names]} { error "$where: duplicate element '$el' in subckt $group" }
        if {[string tolower $gnd] ne "vss"} { error "$where: second node '$gnd' must be vss" }
        if {"vss" ni [dict get $d ports]} { error "$where: vss is not a port of subckt $group" }
        set ln [string tolower $net]
        if {$ln eq "vss"} { error "$where: '$el' from vss to vss" }
        if {$ln ni [dict get $d ports] && $ln ni [dict get $d nodes]} {
            error "$where: net '$net' does not occur in subckt $group"
        }
        # a bare number is farads; anything above 1 nF is a missing suffix
        if {![regexp -nocase {^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([fp]?)$} $val -> m e s]} {
            error "$where: malformed value '$val' (want e.g. 2.0f, 0.5p or 2e-15)"
        }
        set farad [expr {"$m$e" * ([string tolower $s] eq "f" ? 1e-15 : ([string tolower $s] eq "p" ? 1e-12 : 1))}]
        if {$farad >= 1e-9} { error "$where: value '$val' is $farad F; a wiring budget is fF (suffix f or p)" }
        dict set subs $group names [list {*}[dict get $d names] [string tolower $el]]
        dict lappend ins [dict get $d ends] $t
    }
    set out {}; set i 0
    foreach l [split $text \n] {
        if {[dict exists $ins $i]} {
            lappend out "* wiring budget ($ovname)" {*}[dict get $ins $i]
        }
        lappend out $l
        incr i
    }
    join $out \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} { puts stderr "usage: wires.tcl NETLIST OVERLAY ?OUT?"; exit 2 }
    lassign $argv net ov out
    if {[catch {
        set f [open $net]; set t [read $f]; close $f
        set r [wires::apply $t $ov $net]
        if {$out eq ""} { puts -nonewline $r } else { set f [open $out w]; puts -nonewline $f $r; close $f }
    } err]} { puts stderr "wires: [lindex [split $err \n] 0]"; exit 2 }
}
