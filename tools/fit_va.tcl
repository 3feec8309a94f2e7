#!/usr/bin/env tclsh
# Fit the Verilog-A model's parameters to the transistor-level results at
# one corner and write build/models/opcrab_fit.inc (a .model card).
#   tclsh tools/fit_va.tcl ?CORNER?        (default tt_1v2_27)
# Uses: cp_mismatch (icp_uA; per-voltage Iup/Idn from its mism.txt, columns
# V Iup Idn [A], for the mismatch polynomial), pfd_pulse (tmin_ns -> treset).
set root [file normalize [file join [file dirname [info script]] ..]]
set c [expr {[llength $argv] ? [lindex $argv 0] : "tt_1v2_27"}]
proc die {m} { puts stderr "fit_va: $m"; exit 2 }
proc res {bench key} {
    global root c
    set fn [file join $root build results $bench $c.res]
    if {![file exists $fn]} { die "missing $fn: run 'tclsh tools/run_bench.tcl $bench $c' first" }
    set f [open $fn]; set d [read $f]; close $f
    if {![dict exists $d $key]} { die "$fn has no $key" }
    return [dict get $d $key]
}
set icp [expr {[res cp_mismatch icp_uA]*1e-6}]
set treset [expr {[res pfd_pulse tmin_ns]*1e-9}]
# least squares m(V) = a + b x + c x^2, x = V - 0.6, m = (Iup-Idn)/mean
set mf [file join $root build run cp_mismatch $c mism.txt]
set a 0; set b 0; set cc 0; set npts 0
if {[file exists $mf]} {
    set S [lrepeat 5 0.0]; set T [lrepeat 3 0.0]
    set f [open $mf]
    while {[gets $f l] >= 0} {
        if {[llength $l] < 3} continue
        lassign $l v iu id
        if {![string is double -strict $iu] || ![string is double -strict $id]} continue
        if {$v < 0.25 || $v > 0.95} continue
        set iu [expr {abs($iu)}]; set id [expr {abs($id)}]
        set m [expr {($iu-$id)/(($iu+$id)/2)}]; set x [expr {$v-0.6}]
        for {set i 0} {$i < 5} {incr i} { lset S $i [expr {[lindex $S $i] + pow($x,$i)}] }
        for {set i 0} {$i < 3} {incr i} { lset T $i [expr {[lindex $T $i] + $m*pow($x,$i)}] }
        incr npts
    }
    close $f
    if {$npts >= 3} {
        # solve 3x3 normal equations by Cramer's rule
        lassign $S s0 s1 s2 s3 s4; lassign $T t0 t1 t2
        proc det {a b c d e f g h i} { expr {$a*($e*$i-$f*$h) - $b*($d*$i-$f*$g) + $c*($d*$h-$e*$g)} }
        set D [det $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4]
        set a  [expr {[det $t0 $s1 $s2 $t1 $s2 $s3 $t2 $s3 $s4]/$D}]
        set b  [expr {[det $s0 $t0 $s2 $s1 $t1 $s3 $s2 $t2 $s4]/$D}]
        set cc [expr {[det $s0 $s1 $t0 $s1 $s2 $t1 $s2 $s3 $t2]/$D}]
    }
}
# worst residual of the fit, in percentage points
set resid 0
if {$npts >= 3} {
    set f [open $mf]
    while {[gets $f l] >= 0} {
        if {[llength $l] < 3} continue
        lassign $l v iu id
        if {![string is double -strict $iu] || $v < 0.25 || $v > 0.95} continue
        set iu [expr {abs($iu)}]; set id [expr {abs($id)}]
        set x [expr {$v-0.6}]
        set r [expr {abs(($iu-$id)/(($iu+$id)/2) - ($a + $b*$x + $cc*$x*$x))*100}]
        if {$r > $resid} { set resid $r }
    }
    close $f
}
set rd [file join $root build results va_fit]; file mkdir $rd
set f [open [file join $rd $c.res] w]; puts $f "fit_resid_pct $resid\nfit_points $npts"; close $f
file mkdir [file join $root build models]
set out [file join $root build models opcrab_fit.inc]
set f [open $out w]
puts $f "* fitted by tools/fit_va.tcl at $c from $npts mismatch points"
puts $f ".model opm opcrab_va icp=$icp treset=$treset mis0=$a mis1=$b mis2=$cc"
# the fitted current, for the bench's ideal line (as the transistor bench
# scores against the block's own current, not the nominal 75 uA)
puts $f ".csparam icpfit=$icp"
close $f
puts [format "fit_va: icp=%.2f uA treset=%.3f ns mismatch m(V)=%.4g%+.4g*x%+.4g*x^2 (%d pts) -> %s" [expr {$icp*1e6}] [expr {$treset*1e9}] $a $b $cc $npts $out]
