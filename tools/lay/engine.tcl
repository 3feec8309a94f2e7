# OPCRAB layout engine (Magic Tcl).  Builds a cell from its schematic netlist:
# every schematic device becomes m*nf single-finger kit devices
# (magic::gencell, guard 0) of width W/nf; matched groups get their own row,
# placed common-centroid with dummies at both ends and their own guard ring;
# the other devices share rows by kind.  Each row has a gate channel below and
# a source/drain channel above (horizontal met2 tracks, vertical met1 stubs,
# one track per net); nets spanning channels, and all pins, run on vertical
# met3 trunks at the right.  Supply tracks and trunks are wide straps.
#
#   eng::build CELL SPICE ?-sections {name {origins} ...}? ?-fault F?
#                         ?-digital {origins}? ?-out DIR?
# Faults: open:NET (gap in NET's trunk or track), short:NET1,NET2 (met2
# patch), spacing (met1 0.10 um from a strap), ring_removed, ring_gap,
# missize:DEV (DEV's fingers 20 % wide).
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] config.tcl]
namespace eval eng {
    variable U 200 ;# internal units per micron
    variable gcache {}
}

proc eng::u {x} { variable U; return [expr {int(round($x*$U))}] }
proc eng::paint {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    magic::paint $layer
}

# read a child cell's geometry (microns, relative to its bbox lower-left)
proc eng::devgeom {child top tmp} {
    load $child
    set tmp [file join [file dirname $tmp] $child.mag]
    set here [pwd]; cd [file dirname $tmp]
    save $child
    cd $here
    load $top
    set f [open $tmp]; set txt [::read $f]; close $f
    file delete -force $tmp
    set layer ""; set R {}
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} { dict lappend R $layer [list $a $b $c $d] }
    }
    set all {}; foreach {k v} $R { lappend all {*}$v }
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach r $all { lassign $r a b c d; set bx1 [expr {min($bx1,$a)}]; set by1 [expr {min($by1,$b)}]; set bx2 [expr {max($bx2,$c)}]; set by2 [expr {max($by2,$d)}] }
    set dc {}
    foreach k {ndiffc pdiffc mvndiffc mvpdiffc} { if {[dict exists $R $k]} { lappend dc {*}[dict get $R $k] } }
    set dc [lsort -integer -index 0 $dc]
    if {[llength $dc] != 2} { error "eng: expected 2 diffusion contacts in $child, got [llength $dc]" }
    set pc [lindex [dict get $R polycont] 0]
    # metal1 extent of each column
    set geo {}
    foreach nm {s d} r $dc {
        lassign $r a b c d
        set top -1e9; set bot 1e9
        foreach m [dict get $R metal1] { lassign $m ma mb mc md; if {$mc > $a-20 && $ma < $c+20} { set top [expr {max($top,$md)}]; set bot [expr {min($bot,$mb)}] } }
        dict set geo $nm [list [expr {(($a+$c)/2.0-$bx1)/200.0}] [expr {($bot-$by1)/200.0}] [expr {($top-$by1)/200.0}]]
    }
    lassign $pc a b c d
    set gb 1e9
    foreach m [dict get $R metal1] { lassign $m ma mb mc md; if {$mc > $a && $ma < $c && $md <= $d+20 && $mb >= $b-20} { set gb [expr {min($gb,$mb)}] } }
    dict set geo g [list [expr {(($a+$c)/2.0-$bx1)/200.0}] [expr {($gb-$by1)/200.0}] [expr {($d-$by1)/200.0}]]
    dict set geo w [expr {($bx2-$bx1)/200.0}]
    dict set geo h [expr {($by2-$by1)/200.0}]
    return $geo
}

# place one single-finger device with lower-left at (x,y); returns geometry
proc eng::place {name model w l x y top tmp} {
    variable gcache
    box values [u $x] [u $y] [u $x] [u $y]
    set before [cellname list children $top]
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    set key "$model $w $l"
    if {![dict exists $gcache $key]} {
        set new {}
        foreach c [cellname list children $top] { if {$c ni $before} { lappend new $c } }
        if {[llength $new] != 1} {
            # cell reused from an earlier identical call
            select cell $name; set new [instance list celldef]
        }
        dict set gcache $key [devgeom [lindex $new 0] $top $tmp]
    }
    select cell $name
    lassign [box values] x1 y1
    select clear
    set g [dict get $gcache $key]
    dict set g x [expr {$x1/200.0}]
    dict set g y [expr {$y1/200.0}]
    return $g
}

# common-centroid order of the units of a group: list of {dev count}
proc eng::cc_order {counts} {
    set half {}; set mid {}
    set left {}
    foreach dc $counts { lassign $dc d c; dict set left $d [expr {$c/2}]; if {$c % 2} { lappend mid $d } }
    set more 1
    while {$more} {
        set more 0
        dict for {d c} $left { if {$c > 0} { lappend half $d; dict incr left $d -1; set more 1 } }
    }
    return [concat $half $mid [lreverse $half]]
}

# split a unit sequence into lines of at most maxw um (estimated); the
# lines run alternately (serpentine), so a common-centroid order stays
# roughly common-centroid in two dimensions
proc eng::split_lines {units D maxw} {
    set tot 0.0
    foreach n $units { set tot [expr {$tot + [dict get $D $n l] + 1.1}] }
    set k [expr {max(1, int(ceil($tot / $maxw)))}]
    set per [expr {int(ceil([llength $units] / double($k)))}]
    set lines {}
    for {set i 0} {$i < [llength $units]} {incr i $per} {
        set ln [lrange $units $i [expr {$i+$per-1}]]
        if {[llength $lines] % 2} { set ln [lreverse $ln] }
        lappend lines $ln
    }
    return $lines
}

proc eng::build {cell spice args} {
    variable U
    array set o {-sections {} -fault "" -out "" -maxrow 30 -supplies {vdd vss} -wide {vdd vss} -dummies 1 -digital $lay::digital}
    array set o $args
    set subs [nl::read $spice]
    set ports [dict get $subs $cell ports]
    set devs [nl::flatten $subs $cell]
    set fault $o(-fault)
    set tmp [file join $o(-out) _devgeom.mag]
    # -------- units and rows --------
    set D {}
    foreach d $devs { dict set D [dict get $d name] $d }
    if {[regexp {^missize:(.+)$} $fault -> md]} {
        if {![dict exists $D $md]} { error "eng: missize: no device $md" }
        dict set D $md w [expr {[dict get $D $md w]*1.2}]
    }
    set digital $o(-digital)
    # a digital cell on its own: every device is digital
    if {$cell in $digital} { foreach d $devs { lappend digital [dict get $d origin] } }
    set an {}; set dg {}
    foreach d $devs { if {[dict get $d origin] in $digital} { lappend dg $d } else { lappend an $d } }
    set groups [nl::groups $an $o(-supplies)]
    set grouped [concat {*}$groups]
    # sections: each is a list of rows; a row = {kind bulk ring? units}
    set sections {}
    foreach {sname sdevs matchit} [list analog $an 1 digital $dg 0] {
        if {![llength $sdevs]} continue
        set rows {}
        if {$matchit} {
            foreach g $groups {
                set counts {}
                foreach n $g { set d [dict get $D $n]; lappend counts [list $n [expr {[dict get $d m]*int([dict get $d nf])}]] }
                set order [eng::cc_order $counts]
                set d0 [dict get $D [lindex $g 0]]
                lappend rows [dict create kind [nl::kind [dict get $d0 model]] bulk [dict get $d0 b] matched 1 \
                    units $order lines [eng::split_lines $order $D $o(-maxrow)] name [join $g _] dummy [list [dict get $d0 model] [nl::unitw $d0] [dict get $d0 l]]]
            }
        }
        # remaining devices by kind and bulk
        set rest {}
        foreach d $sdevs {
            if {$matchit && [dict get $d name] in $grouped} continue
            dict lappend rest "[nl::kind [dict get $d model]] [dict get $d b]" [dict get $d name]
        }
        foreach kb [lsort [dict keys $rest]] {
            lassign $kb k b
            set units {}
            foreach n [dict get $rest $kb] { set d [dict get $D $n]; for {set i 0} {$i < [dict get $d m]*int([dict get $d nf])} {incr i} { lappend units $n } }
            # wrap long rows
            set w 0; set cur {}
            foreach n $units {
                set uw [expr {[nl::unitw [dict get $D $n]] > 0 ? [dict get $D $n l] + 1.5 : 0}]
                if {$w + $uw > $o(-maxrow) && [llength $cur]} {
                    lappend rows [dict create kind $k bulk $b matched 0 units $cur lines [list $cur] name misc_$k]; set cur {}; set w 0
                }
                lappend cur $n; set w [expr {$w+$uw}]
            }
            if {[llength $cur]} { lappend rows [dict create kind $k bulk $b matched 0 units $cur lines [list $cur] name misc_$k] }
        }
        # nmos rows first, then pmos
        set rn {}; set rp {}
        foreach r $rows { if {[dict get $r kind] eq "n"} { lappend rn $r } else { lappend rp $r } }
        lappend sections $sname [concat $rn $rp]
    }
    # -------- plan: rows into columns (estimated sizes) --------
    set ringm 0.6 ;# device bbox to ring inner edge
    set ringw 0.5
    set gap 0.5   ;# between units
    set tw 0.32; set tws 0.8; set tp 0.28 ;# track width, supply width, spacing
    set est {}
    foreach {sname rows} $sections {
        foreach r $rows {
            set W 0; set H 2.5
            foreach line [dict get $r lines] {
                set w 3.2; set h 0; set ng {}; set nsd [list [dict get $r bulk]]
                foreach n $line {
                    set d [dict get $D $n]
                    set w [expr {$w + [dict get $d l] + 0.6 + $gap}]
                    set h [expr {max($h, [nl::unitw $d] + 0.6)}]
                    lappend ng [dict get $d g]; lappend nsd [dict get $d s] [dict get $d d]
                }
                set H [expr {$H + $h + 2.5 + 0.9*([llength [lsort -unique $ng]] + [llength [lsort -unique $nsd]])}]
                set W [expr {max($W, $w)}]
            }
            set w $W; set h $H
            lappend est [list $w $h]
        }
    }
    # choose the column count per section that makes the block squarest
    set plan {}
    set ei 0
    foreach {sname rows} $sections {
        set n [llength $rows]
        set rs {}
        for {set i 0} {$i < $n} {incr i} { lappend rs [list $i {*}[lindex $est $ei]]; incr ei }
        set best {}; set bestcost 1e18
        for {set k 1} {$k <= min($n, 8)} {incr k} {
            # greedy: tallest rows first into the shortest column
            set cols {}; for {set c 0} {$c < $k} {incr c} { lappend cols {} }
            set ch [lrepeat $k 0.0]; set cw [lrepeat $k 0.0]
            foreach r [lsort -real -decreasing -index 2 $rs] {
                lassign $r i w h
                set c 0
                for {set j 1} {$j < $k} {incr j} { if {[lindex $ch $j] < [lindex $ch $c]} { set c $j } }
                lset cols $c [concat [lindex $cols $c] $i]
                lset ch $c [expr {[lindex $ch $c] + $h}]
                lset cw $c [expr {max([lindex $cw $c], $w)}]
            }
            set W 0; foreach w $cw { set W [expr {$W + $w + 12.0}] }
            set H [tcl::mathfunc::max {*}$ch]
            set cost [expr {max($W,$H)**2}]
            if {$cost < $bestcost} { set bestcost $cost; set best $cols }
        }
        set pc {}
        foreach col $best {
            if {![llength $col]} continue
            set rr {}
            foreach i [lsort -integer $col] { lappend rr [lindex $rows $i] }
            lappend pc $rr
        }
        lappend plan $sname $pc
    }
    # channels of every net, known before drawing (decides the trunks)
    set chan_all {}
    set rk 0
    foreach {sname cols} $plan { foreach rows $cols { foreach r $rows {
        incr rk
        set li 0
        foreach line [dict get $r lines] {
            foreach n $line {
                set d [dict get $D $n]
                dict lappend chan_all [dict get $d g] g${rk}_$li
                dict lappend chan_all [dict get $d s] sd${rk}_$li
                dict lappend chan_all [dict get $d d] sd${rk}_$li
            }
            incr li
        }
        dict lappend chan_all [dict get $r bulk] sd${rk}_[expr {$li-1}]
    } } }
    # -------- draw --------
    set top $cell
    load $top
    snap internal
    drc off
    set tracks {} ;# list of {net y w x1 x2 channel column}
    set chan_of {} ;# net -> channels
    set rings {}
    set dcount 0
    set ucount {}
    set ringi 0
    set colx {}   ;# column -> {x0 xrows}
    set ci 0
    set X0 0.0
    set secbox {}
    set mixed [expr {[llength $plan] > 2}]
    set Ymax 0.0
    foreach {sname cols} $plan {
        set secx0 $X0
        if {$mixed} { set X0 [expr {$X0 + 2.5}] }
      foreach rows $cols {
        incr ci
        set y [expr {$mixed ? 2.5 : 0.0}]
        set xmax $X0
        foreach r $rows {
            set kind [dict get $r kind]
            set lines [dict get $r lines]
            set nl [llength $lines]
            incr ringi
            set allstubs {}   ;# list of {stubs trackys channel}
            set devx2max 0; set ringy0 0; set devy2 0
            for {set li 0} {$li < $nl} {incr li} {
                set line [lindex $lines $li]
                set last [expr {$li == $nl-1}]
                if {[dict get $r matched] && $o(-dummies)} { set slots [concat [list DUMMY] $line [list DUMMY]] } else { set slots $line }
                set gnets {}; set sdnets {}
                foreach n $line {
                    set d [dict get $D $n]
                    lappend gnets [dict get $d g]
                    lappend sdnets [dict get $d s] [dict get $d d]
                }
                if {$last} { lappend sdnets [dict get $r bulk] }
                set gnets [lsort -unique $gnets]; set sdnets [lsort -unique $sdnets]
                # gate channel (below the line)
                set gy {}
                set yy [expr {$y + 0.5}]
                foreach n $gnets {
                    set w [expr {$n in $o(-wide) ? $tws : $tw}]
                    dict set gy $n [expr {$yy + $w/2}]
                    set yy [expr {$yy + $w + $tp}]
                }
                if {$li == 0} {
                    set ringy0 [expr {$yy + 0.3}]
                    set devy [expr {$ringy0 + $ringw + $ringm}]
                } else {
                    set devy [expr {$yy + 0.4}]
                }
                # place units
                set x [expr {$X0 + $ringw + $ringm + 1.0}]
                set placed {}
                set dpoly {}
                foreach n $slots {
                    if {$n eq "DUMMY"} {
                        # dummy gate: a floating poly stripe of the group's L (a
                        # transistor dummy would be an extra device for netgen)
                        lassign [dict get $r dummy] model uw l
                        if {[llength $placed]} {
                            lappend dpoly [list [expr {$x-$gap+0.25}] $l]
                            set x [expr {$x-$gap+0.25+$l+$gap}]
                        } else {
                            lappend dpoly [list $x $l]
                            set x [expr {$x+$l+0.25}]
                        }
                        continue
                    }
                    set d [dict get $D $n]
                    set model [dict get $d model]; set uw [nl::unitw $d]; set l [dict get $d l]
                    dict incr ucount $n
                    set iname "${n}__[dict get $ucount $n]"
                    set nets [list s [dict get $d s] d [dict get $d d] g [dict get $d g]]
                    set g [place $iname $model $uw $l $x $devy $top $tmp]
                    lappend placed [list $iname $g $nets]
                    set x [expr {$x + [dict get $g w] + $gap}]
                }
                set devx2max [expr {max($devx2max, $x - $gap)}]
                set devy2 $devy
                foreach p $placed { set devy2 [expr {max($devy2, $devy + [dict get [lindex $p 1] h])}] }
                foreach dp $dpoly { lassign $dp px l; paint poly $px [expr {$devy+0.2}] [expr {$px+$l}] [expr {$devy2-0.2}] }
                # S/D channel (above the line; above the ring for the last line)
                set sy {}
                set yy [expr {$devy2 + ($last ? $ringm + $ringw + 0.8 : 0.8)}]
                foreach n $sdnets {
                    set w [expr {$n in $o(-wide) ? $tws : $tw}]
                    dict set sy $n [expr {$yy + $w/2}]
                    set yy [expr {$yy + $w + $tp}]
                }
                set y [expr {$yy + 0.3}]
                set stubs_g {}; set stubs_sd {}
                foreach p $placed {
                    lassign $p iname g nets
                    set px [dict get $g x]; set py [dict get $g y]
                    foreach t {s d} {
                        lassign [dict get $g $t] cx b1 t1
                        lappend stubs_sd [list [dict get $nets $t] [expr {$px+$cx}] [expr {$py+$t1-0.05}]]
                    }
                    lassign [dict get $g g] cx b1 t1
                    lappend stubs_g [list [dict get $nets g] [expr {$px+$cx}] [expr {$py+$b1+0.05}]]
                }
                lappend allstubs [list $stubs_g $gy "g${ringi}_$li"] [list $stubs_sd $sy "sd${ringi}_$li"]
            }
            set rx1 [expr {$X0 + 1.0}]; set ry1 $ringy0
            set rx2 [expr {$devx2max + $ringm + $ringw}]; set ry2 [expr {$devy2 + $ringm + $ringw}]
            # ring
            set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
            set tapc [expr {$kind eq "n" ? "psc" : "nsc"}]
            set bx [expr {$rx1 + $ringw/2}]
            set by [expr {$ry2 - $ringw/2}]
            if {!($fault eq "ring_removed" && $ringi == 1)} {
                foreach {a b c dd} [list $rx1 $ry1 $rx2 [expr {$ry1+$ringw}] \
                                       $rx1 [expr {$ry2-$ringw}] $rx2 $ry2 \
                                       $rx1 $ry1 [expr {$rx1+$ringw}] $ry2 \
                                       [expr {$rx2-$ringw}] $ry1 $rx2 $ry2] {
                    paint $tap $a $b $c $dd
                    set cx [expr {($a+$c)/2.0}]; set cy [expr {($b+$dd)/2.0}]
                    if {$c-$a > $dd-$b} {
                        paint $tapc [expr {$a+0.165}] [expr {$cy-0.085}] [expr {$c-0.165}] [expr {$cy+0.085}]
                        paint li [expr {$a+0.085}] [expr {$cy-0.165}] [expr {$c-0.085}] [expr {$cy+0.165}]
                    } else {
                        paint $tapc [expr {$cx-0.085}] [expr {$b+0.165}] [expr {$cx+0.085}] [expr {$dd-0.165}]
                        paint li [expr {$cx-0.165}] [expr {$b+0.085}] [expr {$cx+0.165}] [expr {$dd-0.085}]
                    }
                }
                if {$fault eq "ring_gap" && $ringi == 1} {
                    set gy1 [expr {($ry1+$ry2)/2 - 0.5}]
                    box values [u [expr {$rx2-$ringw-0.01}]] [u $gy1] [u [expr {$rx2+0.01}]] [u [expr {$gy1+1.0}]]
                    magic::erase psd; magic::erase nsd; magic::erase psc; magic::erase nsc; magic::erase li
                }
                # bulk tie: mcon on the top-left corner, met1 stub up to the bulk track
                paint mcon [expr {$bx-0.085}] [expr {$by-0.085}] [expr {$bx+0.085}] [expr {$by+0.085}]
            }
            set ls [lindex $allstubs end]
            lset allstubs end 0 [concat [lindex $ls 0] [list [list [dict get $r bulk] $bx [expr {$by-0.15}]]]]
            if {$kind eq "p"} { paint nwell [expr {$rx1-0.2}] [expr {$ry1-0.2}] [expr {$rx2+0.2}] [expr {$ry2+0.2}] }
            lappend rings [list [dict get $r name] $kind $rx1 $ry1 $rx2 $ry2]
            foreach st $allstubs {
                lassign $st stubs ty ch
                set span {}
                foreach s $stubs {
                    lassign $s net sx sy0
                    set tyy [dict get $ty $net]
                    paint m1 [expr {$sx-0.13}] $sy0 [expr {$sx+0.13}] [expr {$tyy + ($tyy > $sy0 ? 0.13+0.1 : -0.13-0.1)}]
                    paint via1 [expr {$sx-0.13}] [expr {$tyy-0.13}] [expr {$sx+0.13}] [expr {$tyy+0.13}]
                    if {![dict exists $span $net]} { dict set span $net [list $sx $sx] }
                    lassign [dict get $span $net] a b
                    dict set span $net [list [expr {min($a,$sx)}] [expr {max($b,$sx)}]]
                }
                dict for {net ab} $span {
                    lassign $ab a b
                    set w [expr {$net in $o(-wide) ? $tws : $tw}]
                    lappend tracks [list $net [dict get $ty $net] $w [expr {$a-0.3}] [expr {$b+0.3}] $ch $ci]
                    dict lappend chan_of $net $ch
                }
            }
            set xmax [expr {max($xmax, $rx2)}]
        }
        # this column's trunk zone: nets that leave the column or span channels
        dict set colx $ci [list $X0 $xmax $y]
        set Ymax [expr {max($Ymax, $y)}]
        set X0 [expr {$xmax + 1.5}]
        set tr($ci) {}
        set tx $X0
        foreach t $tracks {
            if {[lindex $t 6] != $ci} continue
            set net [lindex $t 0]
            if {[dict exists $tr($ci) $net]} continue
            if {$net in $ports || [llength [lsort -unique [dict get $chan_all $net]]] > 1} {
                set w [expr {$net in $o(-wide) ? 1.5 : 0.6}]
                dict set tr($ci) $net [list [expr {$tx + $w/2}] $w]
                set tx [expr {$tx + $w + 0.4}]
            }
        }
        set X0 [expr {$tx + 1.0}]
      }
        lappend secbox $sname $secx0 $X0
        if {$mixed} { set X0 [expr {$X0 + 2.5}] }
    }
    # -------- tracks, column trunks (met3), top buses (met4) --------
    # buses run in met4 over the array (nothing else uses met4)
    set ytop [expr {$mixed ? 3.0 : 1.0}]
    set busnets {}
    foreach p $ports { if {[dict exists $chan_of $p]} { lappend busnets $p } }
    set ncol {}
    for {set c 1} {$c <= $ci} {incr c} { foreach net [dict keys $tr($c)] { dict lappend ncol $net $c } }
    dict for {net cs} $ncol { if {[llength $cs] > 1 && $net ni $busnets} { lappend busnets $net } }
    set bus {}
    set by $ytop
    foreach net $busnets {
        set w [expr {$net in $o(-wide) ? 1.5 : 0.5}]
        dict set bus $net [list [expr {$by + $w/2}] $w]
        set by [expr {$by + $w + 0.4}]
    }
    set xright $X0
    foreach t $tracks {
        lassign $t net ty w a b ch c
        if {[dict exists $tr($c) $net]} {
            lassign [dict get $tr($c) $net] cx tw2
            set b [expr {$cx + $tw2/2}]
            paint via2 [expr {$cx-min(0.2,$tw2/2-0.05)}] [expr {$ty-0.14}] [expr {$cx+min(0.2,$tw2/2-0.05)}] [expr {$ty+0.14}]
        }
        paint m2 $a [expr {$ty-$w/2}] $b [expr {$ty+$w/2}]
    }
    set trunkx {}
    for {set c 1} {$c <= $ci} {incr c} {
        dict for {net tv} $tr($c) {
            lassign $tv cx w
            set ys {}
            foreach t $tracks { if {[lindex $t 0] eq $net && [lindex $t 6] == $c} { lappend ys [lindex $t 1] } }
            set ys [lsort -real $ys]
            set y1 [expr {[lindex $ys 0] - 0.5}]; set y2 [expr {[lindex $ys end] + 0.5}]
            if {[dict exists $bus $net]} {
                lassign [dict get $bus $net] bcy bw
                set y1 [expr {min($y1, $bcy - $bw/2)}]; set y2 [expr {max($y2, $bcy + $bw/2)}]
                paint via3 [expr {$cx-min(0.2,$w/2-0.06)}] [expr {$bcy-0.2}] [expr {$cx+min(0.2,$w/2-0.06)}] [expr {$bcy+0.2}]
                dict lappend trunkx $net [list $cx $w]
            }
            paint m3 [expr {$cx-$w/2}] $y1 [expr {$cx+$w/2}] $y2
            dict lappend trunkys $net [list $c $cx $w $ys]
        }
    }
    dict for {net bv} $bus {
        lassign $bv bcy bw
        set xs {}
        foreach tv [dict get $trunkx $net] { lassign $tv cx w; lappend xs [expr {$cx-$w/2}] [expr {$cx+$w/2}] }
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $ports} { set x2 [expr {max($x2, $xright - 1.0)}] }
        paint m4 $x1 [expr {$bcy-$bw/2}] $x2 [expr {$bcy+$bw/2}]
        if {$net in $ports} {
            box values [u [expr {$x2-1.0}]] [u [expr {$bcy-$bw/2}]] [u $x2] [u [expr {$bcy+$bw/2}]]
            label $net c metal4
            port make [expr {[lsearch $ports $net]+1}]
            port use [expr {$net in {vdd} ? "power" : $net in {vss} ? "ground" : "signal"}]
        }
    }
    # -------- section rings (digital / analog separation) --------
    if {$mixed} {
        foreach {sname x1 x2} $secbox {
            set a [expr {$x1+0.5}]; set b 0.5; set c [expr {$x2-0.5}]; set dd [expr {$Ymax + 2.0}]
            foreach {p q r s} [list $a $b $c [expr {$b+$ringw}] $a [expr {$dd-$ringw}] $c $dd \
                                   $a $b [expr {$a+$ringw}] $dd [expr {$c-$ringw}] $b $c $dd] {
                paint psd $p $q $r $s
            }
            lappend rings [list section_$sname n $a $b $c $dd]
            set cx [expr {$a+$ringw/2}]
            paint psc [expr {$cx-0.085}] [expr {$b+0.165}] [expr {$cx+0.085}] [expr {$dd-0.165}]
            paint li [expr {$cx-0.165}] [expr {$b+0.085}] [expr {$cx+0.165}] [expr {$dd-0.085}]
        }
    }
    # -------- faults --------
    if {[regexp {^open:(.+)$} $fault -> net]} {
        if {[dict exists $bus $net] && [llength [dict get $trunkx $net]] > 1} {
            # cut the bus between its first two trunks
            lassign [dict get $bus $net] bcy bw
            set xs [lsort -real -index 0 [dict get $trunkx $net]]
            lassign [lindex $xs 0] c1 w1; lassign [lindex $xs 1] c2 w2
            set xm [expr {($c1+$w1/2 + $c2-$w2/2)/2}]
            box values [u [expr {$xm-0.3}]] [u [expr {$bcy-$bw/2-0.1}]] [u [expr {$xm+0.3}]] [u [expr {$bcy+$bw/2+0.1}]]
            magic::erase m4
        } else {
            set cut 0
            foreach tv [dict get $trunkys $net] {
                lassign $tv c cx w ys
                if {[llength $ys] < 2} continue
                set ym [expr {([lindex $ys 0]+[lindex $ys 1])/2}]
                box values [u [expr {$cx-$w/2-0.1}]] [u [expr {$ym-0.25}]] [u [expr {$cx+$w/2+0.1}]] [u [expr {$ym+0.25}]]
                magic::erase m3
                set cut 1; break
            }
            if {!$cut} { error "eng: open:$net: nothing to cut" }
        }
    }
    if {[regexp {^short:([^,]+),(.+)$} $fault -> n1 n2]} {
        set t1 ""; set t2 ""
        foreach a $tracks {
            foreach b $tracks {
                if {$t1 eq "" && [lindex $a 0] eq $n1 && [lindex $b 0] eq $n2 && [lindex $a 6] == [lindex $b 6]} { set t1 $a; set t2 $b }
            }
        }
        if {$t1 eq ""} { error "eng: short: nets $n1 $n2 share no column" }
        # met3 patch over both tracks, with via2 on each, left of the trunks
        set px [expr {[lindex [dict get $colx [lindex $t1 6]] 1] + 0.7}]
        foreach t [list $t1 $t2] {
            lassign $t net ty w a b
            paint m2 [expr {min($b, $px-0.3)}] [expr {$ty-$w/2}] [expr {$px+0.3}] [expr {$ty+$w/2}]
            paint via2 [expr {$px-0.16}] [expr {$ty-0.16}] [expr {$px+0.16}] [expr {$ty+0.16}]
        }
        paint m3 [expr {$px-0.3}] [expr {min([lindex $t1 1],[lindex $t2 1])-0.3}] [expr {$px+0.3}] [expr {max([lindex $t1 1],[lindex $t2 1])+0.3}]
    }
    if {$fault eq "spacing"} {
        # isolated met1 slab 0.10 um from the first bulk-tie strap (rule 0.14)
        set r0 [lindex $rings 0]
        set sx [expr {[lindex $r0 2] + $ringw/2 - 0.16}]
        set sy0 [expr {[lindex $r0 5] + 0.2}]
        paint m1 [expr {$sx-0.10-0.4}] $sy0 [expr {$sx-0.10}] [expr {$sy0+1.0}]
    }
    # -------- save --------
    select top cell
    set bb [box values]
    puts "ENG cell $cell bbox [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] x [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}] um; rows $ringi; columns $ci"
    set f [open [file join $o(-out) $cell.rings] w]
    foreach r $rings { puts $f $r }
    close $f
    return $rings
}
