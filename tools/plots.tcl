#!/usr/bin/env tclsh
# Datasheet plots from the benches' wrdata files (whatever has been run):
#   mismatch against output voltage over corners, transfer curve, lock.
set root [file normalize [file join [file dirname [info script]] ..]]
set pd [file join $root build plots]; file mkdir $pd
proc plot {args} { global root; catch {exec tclsh [file join $root tools plot.tcl] {*}$args} m; puts $m }
# mismatch: mism.txt columns V Iup Idn (wrdata pairs: x y x y)
set s {}
foreach f [lsort [glob -nocomplain [file join $root build run cp_mismatch * mism.txt]]] {
    set c [file tail [file dirname $f]]
    if {[string match mc* $c]} continue
    set in [open $f]; set out [open [file join $pd mism_$c.dat] w]
    while {[gets $in l] >= 0} {
        set n [llength $l]
        if {$n >= 6} { lassign $l v - iu - id } elseif {$n >= 3} { lassign $l v iu id } else continue
        if {![string is double -strict $v] || ![string is double -strict $iu] || ![string is double -strict $id]} continue
        # 0.15..1.0 V: the span and a step beyond; past 1.0 V at ss the UP source
        # collapses (-200 % at 1.1 V) and would flatten every curve
        if {$v < 0.149 || $v > 1.001} continue
        set iu [expr {abs($iu)}]; set id [expr {abs($id)}]
        if {$iu + $id > 0} { puts $out "$v [expr {($iu-$id)/(($iu+$id)/2)*100}]" }
    }
    close $in; close $out
    lappend s -s [file join $pd mism_$c.dat] 0 1 $c
}
if {[llength $s]} {
    plot -o [file join $pd mismatch.svg] -title "Up/down mismatch against output voltage (0.15-1.0 V)" -x "V(cpout) (V)" -y "(Iup-Idn)/mean (%)" {*}$s -hline "5 +5 % corners" -hline "-5 -5 %" -hline "2 +2 % tt"
}
# transfer: transfer.txt columns phi(rad) Iavg(A) (wrdata pairs)
foreach b {cp_transfer va_transfer} {
    set f [file join $root build run $b tt_1v2_27 transfer.txt]
    if {![file exists $f]} continue
    plot -o [file join $pd $b.svg] -title "Average current against phase error ($b, tt)" -x "phase error (rad)" -y "average current (uA)" -ys 1e6 -s $f 1 3 $b
}
foreach b {lock lock_va} {
    set f [file join $root build run $b tt_1v2_27 lock.txt]
    if {![file exists $f]} continue
    plot -o [file join $pd $b.svg] -title "Lock transient ($b): VCO frequency error, ref 8.000->8.040 MHz" -x "time (us)" -y "frequency error (kHz)" -xs 1e6 -ys 1e-3 -s $f 0 3 "f error" -hline "20 20 kHz"
    plot -o [file join $pd ${b}_vc.svg] -title "Lock transient ($b): control voltage" -x "time (us)" -y "V(vc) (V)" -xs 1e6 -s $f 0 1 "vc"
}
# switch drive: the four switch-gate voltages and currents inside one minimum
# pulse (bench cp_switch), at the two extremes of the drive
foreach c {ss_1v1_m40 ff_1v3_m40} {
    set f [file join $root build run cp_switch $c switch.txt]
    if {![file exists $f]} continue
    plot -o [file join $pd cp_switch_gates_$c.svg] -title "Switch gates in one minimum pulse ($c)" -x "time (ns)" -y "V (V)" -xs 1e9 \
        -s $f 0 1 "wu (XSUO, to cpout)" -s $f 0 3 "wub (XSUD)" -s $f 0 5 "wd (XSDO, to cpout)" -s $f 0 7 "wdb (XSDD)"
    plot -o [file join $pd cp_switch_currents_$c.svg] -title "Switch currents in one minimum pulse ($c)" -x "time (ns)" -y "I (uA)" -xs 1e9 -ys 1e6 \
        -s $f 0 9 "XSUO (UP to cpout)" -s $f 0 11 "XSUD (UP to dump)" -s $f 0 13 "XSDO (DN from cpout)" -s $f 0 15 "XSDD (DN from dump)"
}
