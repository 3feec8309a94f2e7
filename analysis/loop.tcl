#!/usr/bin/env tclsh
# Hand analysis of the paper's 4th-order type-2 loop, its charge-pump phase
# noise, the 1.2 V headroom budget and the filter area on SKY130.
# Prints figures with units and writes build/results/analysis/hand.res.
set root [file normalize [file join [file dirname [info script]] ..]]

# --- small complex arithmetic (lists {re im}) ---
proc c {re {im 0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cadd {a b} { c [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; c [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cinv {a} { lassign $a ar ai; set d [expr {$ar*$ar+$ai*$ai}]; c [expr {$ar/$d}] [expr {-$ai/$d}] }
proc cdiv {a b} { cmul $a [cinv $b] }
proc cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
proc carg {a} { expr {atan2([lindex $a 1],[lindex $a 0])} }
proc par {a b} { cdiv [cmul $a $b] [cadd $a $b] }

# --- paper's values (Section V) ---
set Cz 9e-9; set Cp 450e-12; set C3 450e-12; set R3 400.0; set Rz 1600.0
set N 212; set I 75e-6; set kvco 3.05e9; set fref 8e6; set dt 0.5e-9
set kB 1.380649e-23; set T 300.0; set pi [expr {acos(-1)}]

# Filter: cpout node sees Cp || (Rz + 1/sCz) || (R3 + 1/sC3); T(s) = C3 divider.
proc filt {f} {
    global Cz Cp C3 R3 Rz pi
    set s [c 0 [expr {2*$pi*$f}]]
    set zCz [cinv [cmul $s [c $Cz]]]; set zCp [cinv [cmul $s [c $Cp]]]; set zC3 [cinv [cmul $s [c $C3]]]
    set br1 [cadd [c $Rz] $zCz]; set br3 [cadd [c $R3] $zC3]
    set Z [par [par $zCp $br1] $br3]
    set Tt [cdiv $zC3 $br3]
    return [list $Z $Tt $s $br1 $br3 $zCp]
}
# open-loop gain G(s) = I/2pi * Z * T * kvco/s / N
proc G {f {Iq ""}} {
    global I kvco N pi
    if {$Iq eq ""} { set Iq $I }
    lassign [filt $f] Z Tt s
    cmul [c [expr {$Iq/(2*$pi)/$N}]] [cmul [cmul $Z $Tt] [cdiv [c $kvco] $s]]
}
proc bisect {fn lo hi} {
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo*$hi)}]
        if {[{*}$fn $m] > 0} { set lo $m } else { set hi $m }
    }
    return $m
}
proc ugf_of {Iq} {
    set ::_Iq $Iq
    bisect {apply {{f} {expr {[cabs [G $f $::_Iq]] - 1}}}} 100 1e8
}
set fc [ugf_of $I]
set pm [expr {180 + [carg [G $fc]]*180/$pi}]
# closed loop H = N G/(1+G) (output phase / ref phase), normalised to N
proc Hcl {f} { set g [G $f]; cabs [cdiv $g [cadd [c 1] $g]] }
set fpk 1.0; set pk 0.0
for {set f 1e3} {$f < 1e7} {set f [expr {$f*1.01}]} {
    set h [Hcl $f]; if {$h > $pk} { set pk $h; set fpk $f }
}
set f3 [bisect {apply {{f} {expr {[Hcl $f] - 1/sqrt(2)}}}} $fpk 1e8]
# PM over the pump current tolerance (+-30 %), checks the table's Icp row
set pm_lo [expr {180 + [carg [G [ugf_of [expr {0.7*$I}]] [expr {0.7*$I}]]]*180/$pi}]
set pm_hi [expr {180 + [carg [G [ugf_of [expr {1.3*$I}]] [expr {1.3*$I}]]]*180/$pi}]

# 2nd-order (Cp, C3 ignored) approximation: the textbook "loop bandwidth"
set Ct [expr {$Cz+$Cp+$C3}]
set wn [expr {sqrt($I*$kvco/(2*$pi*$N*$Ct))}]
set zeta [expr {$Rz/2.0*sqrt($I*$kvco*$Ct/(2*$pi*$N))}]
set a [expr {1+2*$zeta*$zeta}]
set f3_2 [expr {$wn/(2*$pi)*sqrt($a+sqrt($a*$a+1))}]
# --- phase noise ---------------------------------------------------------
# Pump noise: i_n^2 at each offset from ngspice .noise of the conducting pump
# (both sources steered into cpout, 0.6 V, tt; bench cp_noise) if that bench
# has run, otherwise 4kT*gamma*gm of output device + mirror diode for each
# side at an assumed gm/Id = 12 /V (gamma = 2 as the paper), white.
# Either way the pump conducts only during the reset pulse dt of each
# reference cycle, so L_CP carries the paper's factor dt*fref (below).
set nres [file join $root build results cp_noise tt_1v2_27.res]
set in2_at {}
if {[file exists $nres]} {
    set f [open $nres]
    foreach l [split [read $f] \n] {
        switch -- [lindex $l 0] {
            in2_600k_A2Hz { dict set in2_at 600k [lindex $l 1] }
            in2_3M_A2Hz   { dict set in2_at 3M [lindex $l 1] }
        }
    }
    close $f
}
if {[dict size $in2_at] == 2} {
    set in2src "measured: ngspice .noise of the conducting pump, build/results/cp_noise/tt_1v2_27.res"
} else {
    set gm [expr {12.0*$I}]
    set in2e [expr {2*2*4*$kB*$T*2.0*$gm}]
    set in2_at [dict create 600k $in2e 3M $in2e]
    set in2src "ESTIMATE (no cp_noise result): 4kT*gamma*gm, gamma=2, gm/Id=12/V, 4 devices"
}
set in2 [dict get $in2_at 600k]
# S_phi(f) = in2 * dt*fref * |Hi(f)|^2  [rad^2/Hz], L = S_phi/2.  The paper's
# i_n^2/dw form with 1/2 is this, written per rad/s.
proc Hi {f} {   ;# pump current -> output phase [rad/A]
    global kvco pi
    lassign [filt $f] Z Tt s
    set g [G $f]
    cdiv [cmul [cmul $Z $Tt] [cdiv [c $kvco] $s]] [cadd [c 1] $g]
}
proc HRz {f} {  ;# Rz noise voltage -> output phase
    global kvco
    lassign [filt $f] Z Tt s br1 br3 zCp
    # noise voltage in series with Rz divides onto the node by P1/(P1+br1), P1 = Cp||br3
    set P1 [par $zCp $br3]
    set div [cdiv $P1 [cadd $P1 $br1]]
    cdiv [cmul [cmul $div $Tt] [cdiv [c $kvco] $s]] [cadd [c 1] [G $f]]
}
proc HR3 {f} {  ;# R3 noise voltage -> output phase (source in series with R3, seen at C3)
    global kvco Cz Cp C3 Rz R3 pi
    lassign [filt $f] Z Tt s br1 br3 zCp
    set P2 [par $zCp $br1]
    set zC3 [cinv [cmul $s [c $C3]]]
    set div [cdiv $zC3 [cadd $P2 $br3]]
    cdiv [cmul $div [cdiv [c $kvco] $s]] [cadd [c 1] [G $f]]
}
proc dB {x} { expr {10*log10($x)} }
set out {}
foreach foff {600e3 3e6} tag {600k 3M} {
    set Lcp [expr {[dict get $in2_at $tag]*$dt*$fref*pow([cabs [Hi $foff]],2)/2}]
    set LRz [expr {4*$kB*$T*$Rz*pow([cabs [HRz $foff]],2)/2}]
    set LR3 [expr {4*$kB*$T*$R3*pow([cabs [HR3 $foff]],2)/2}]
    # VCO: -118.5 dBc/Hz at 600 kHz (paper), 1/f^2, shaped by 1/(1+G)
    set Lv0 [expr {pow(10,-11.85)*pow(600e3/$foff,2)}]
    set Lvco [expr {$Lv0*pow([cabs [cinv [cadd [c 1] [G $foff]]]],2)}]
    set tot [expr {$Lcp+$LRz+$LR3+$Lvco}]
    dict set out L_cp_$tag  [dB $Lcp]
    dict set out L_rz_$tag  [dB $LRz]
    dict set out L_r3_$tag  [dB $LR3]
    dict set out L_vco_$tag [dB $Lvco]
    dict set out L_tot_$tag [dB $tot]
}

# --- headroom budget ------------------------------------------------------
# Output source stays in saturation for V(SD) > Vdsat.  In moderate/weak
# inversion Vdsat ~ 2*Id/gm (>= ~4 UT); strong inversion Vov = sqrt(2Id/(k'W/L)).
set UT [expr {$kB*$T/1.602e-19}]
set UThot [expr {$kB*398.0/1.602e-19}]
foreach {name kp} {n 300e-6 p 75e-6} {   ;# k' lvt estimate from Id at 0.9 V (toolchain note)
    foreach WL {20 60 200} { dict set vds $name$WL [expr {sqrt(2*$I/($kp*$WL))}] }
}
set vmin_weak [expr {4*$UThot}]

# --- filter area on SKY130 --------------------------------------------------
# cap_mim_m3_1: ~2 fF/um^2; res_xhigh_po: ~2000 ohm/sq at 0.35 um width.
set cmim 2.0e-15
set Ctot [expr {$Cz+$Cp+$C3}]
set Acap [expr {$Ctot/$cmim*1e-12}]   ;# mm^2 (um^2 * 1e-6)
set Acap [expr {$Ctot/$cmim/1e6}]
set Rsq 2000.0
set nsq [expr {($Rz+$R3)/$Rsq}]

# --- print ----------------------------------------------------------------
set K [expr {$I*$kvco/(2*$pi*$N)}]
puts "== OPCRAB hand analysis (analysis/loop.tcl) =="
puts [format "Loop: I=%.0f uA  N=%d  kvco=%.3g rad/V  K=I*kvco/(2pi N)=%.1f A.rad/(V.s)/A" [expr {$I*1e6}] $N $kvco $K]
puts [format "  zero 1/(2pi Rz Cz)            = %7.2f kHz" [expr {1/(2*$pi*$Rz*$Cz)/1e3}]]
puts [format "  pole 1/(2pi Rz Cz||Cp)        = %7.2f kHz" [expr {1/(2*$pi*$Rz*$Cz*$Cp/($Cz+$Cp))/1e3}]]
puts [format "  pole 1/(2pi R3 C3)            = %7.2f kHz" [expr {1/(2*$pi*$R3*$C3)/1e3}]]
puts [format "  |G| at 1 kHz                  = %7.1f dB" [expr {20*log10([cabs [G 1e3]])}]]
puts [format "  unity-gain frequency fc       = %7.2f kHz" [expr {$fc/1e3}]]
puts [format "  phase margin                  = %7.2f deg  (I -30 %%: %.1f, +30 %%: %.1f)" $pm $pm_lo $pm_hi]
puts [format "  closed-loop -3 dB bandwidth   = %7.2f kHz" [expr {$f3/1e3}]]
puts [format "  closed-loop peaking           = %7.2f dB at %.1f kHz" [expr {20*log10($pk)}] [expr {$fpk/1e3}]]
puts [format "  2nd-order approx: wn = %.2f kHz, zeta = %.3f, -3 dB bandwidth = %.2f kHz" [expr {$wn/(2*$pi)/1e3}] $zeta [expr {$f3_2/1e3}]]
puts "  paper: loop bandwidth 52 kHz = the closed-loop -3 dB bandwidth of the 2nd-order"
puts "  approximation (Cp, C3 neglected); the full 4th-order loop has fc and f3dB above."
puts "Phase noise: pump i_n^2 [format %.3g [dict get $in2_at 600k]] A^2/Hz at 600 kHz, [format %.3g [dict get $in2_at 3M]] A^2/Hz at 3 MHz"
puts "  source: $in2src"
puts [format "  dt*fref = %.4f  (dt = %.2g s, fref = %.3g Hz)" [expr {$dt*$fref}] $dt $fref]
foreach tag {600k 3M} mask {-116 -132} {
    puts [format "  %-4s L_CP %7.1f  L_Rz %7.1f  L_R3 %7.1f  L_VCO %7.1f  total %7.1f dBc/Hz  (mask %d)" $tag \
        [dict get $out L_cp_$tag] [dict get $out L_rz_$tag] [dict get $out L_r3_$tag] [dict get $out L_vco_$tag] [dict get $out L_tot_$tag] $mask]
}
puts "Headroom at 1.2 V (1.1 V worst): output span 0.25..0.95 V leaves 0.25 V (0.15 V at 1.1 V) across each output source"
foreach k [lsort [dict keys $vds]] {
    puts [format "  square-law Vov %s-lvt W/L=%-4s at 75 uA = %5.3f V" [string index $k 0] [string range $k 1 end] [dict get $vds $k]]
}
puts [format "  weak-inversion saturation floor 4*UT at 125 C = %5.3f V: one device fits in 0.15 V, a cascode (2 x) does not" $vmin_weak]
puts [format "Filter area: Ctot = %.2f nF on cap_mim_m3_1 (2 fF/um^2) = %.2f mm^2 (paper: 1.5 mm^2);  Rz+R3 = %.0f ohm = %.1f squares of xhigh_po" [expr {$Ctot*1e9}] $Acap [expr {$Rz+$R3}] $nsq]

set rd [file join $root build results analysis]
file mkdir $rd
set f [open [file join $rd hand.res] w]
puts $f "bw2_kHz [expr {$f3_2/1e3}]\nzeta $zeta"
puts $f "fc_kHz [expr {$fc/1e3}]\npm_deg $pm\npm_lo_deg $pm_lo\npm_hi_deg $pm_hi\nf3db_kHz [expr {$f3/1e3}]\npeak_dB [expr {20*log10($pk)}]"
dict for {k v} $out { puts $f "$k $v" }
puts $f "in2_A2Hz $in2\nin2_600k_A2Hz [dict get $in2_at 600k]\nin2_3M_A2Hz [dict get $in2_at 3M]\nin2_measured [expr {[string match measured* $in2src] ? 1 : 0}]\nfilter_area_mm2 $Acap\nvmin_weak_V $vmin_weak"
close $f
