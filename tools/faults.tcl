# Planted faults.  Each is a named, scripted edit of one cell netlist, applied
# to a copy of cells/ under build/faults/<name>/ so the sources stay clean
# (and LVS-able).  Each edit must match exactly once: a fault that no longer
# applies is an error, never a silent no-op.
namespace eval faults { variable defs {} }
proc faults::def {name file from to why} {
    variable defs
    dict set defs $name [dict create file $file from $from to $to why $why]
}
proc faults::names {} { variable defs; dict keys $defs }
proc faults::apply {root name} {
    variable defs
    if {![dict exists $defs $name]} { error "unknown fault '$name' (known: [dict keys $defs])" }
    set d [dict get $defs $name]
    set dst [file join $root build faults $name cells]
    file delete -force $dst
    file mkdir [file dirname $dst]
    file copy [file join $root cells] $dst
    set fn [file join $dst [dict get $d file]]
    if {![file exists $fn]} { error "fault '$name': no file cells/[dict get $d file]" }
    set f [open $fn]; set txt [read $f]; close $f
    set n [regsub -all -line -- [dict get $d from] $txt [dict get $d to] txt]
    if {$n != 1} { error "fault '$name': pattern matched $n times in cells/[dict get $d file] (need exactly 1)" }
    set f [open $fn w]; puts -nonewline $f $txt; close $f
    return $dst
}
# The fault list lives with the cells it breaks.
foreach ff [glob -nocomplain [file join [file dirname [info script]] .. cells * faults.tcl]] { source $ff }
