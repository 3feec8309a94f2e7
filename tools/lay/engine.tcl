# OPCRAB layout engine (Magic Tcl).  Builds a cell from its schematic netlist.
#
#   eng::build CELL SPICE ?-out DIR? ?-fault F? ?-digital {origins}?
#                         ?-width W? ?-wide {nets}? ?-dummies 0|1?
#                         ?-digrows K? ?-digbreak {gates}? ?-labels {nets}?
#
# Devices.  Every schematic device becomes m*nf single-finger kit devices
# (magic::gencell, guard 0) of width W/nf ("units"); poly resistors
# (res_high_po_*, res_xhigh_po_*) are drawn by the kit generator at their
# fixed width and netlist L, rotated to lie horizontally.
#
# Blocks.  Units are grouped into blocks, each a rectangle of one or more
# lines, enclosed by one tap ring (p+ around nfets/resistors, n+ in n-well
# around pfets):
#  * analog matched groups (tools/lay/netlist.tcl nl::groups): one block
#    each, units in common-centroid order (serpentine over lines), a dummy
#    gate (floating poly stripe of the group's L) at both ends of every line;
#  * other analog devices share a block per kind and bulk;
#  * digital devices (cells in tools/lay/config.tcl): standard-cell style
#    N line / P line pairs; the P lines sit in an n-well with their n+ tie
#    ring, and one p+ ring (the section ring) encloses the whole digital
#    group.  In a cell mixing digital and analog devices, both sections get
#    their own section ring (digital/analog separation).
# Blocks are packed into lines of one kind (skyline first fit) for a cell
# width chosen from several candidates by the smallest bounding box.
#
# Routing.  Between consecutive lines (and below the first / above the last)
# runs a channel of horizontal met2 tracks; gate pads are wired by met1 stubs
# down into the channel below their line, source/drain and resistor heads up
# into the channel above.  A net shares a track with other nets when their x
# intervals are disjoint (left-edge packing with vertical constraints, so
# stubs of different nets never meet).  A net in several channels, and every
# port, gets a vertical met3 trunk over the array; supply nets get wide
# tracks and several wide trunks (straps).  Ports are met3 pins at the top
# edge, numbered in schematic order.
#
# Labels (-labels): each named internal net gets a plain met2 label (no
# port), so that extraction keeps its name and benches can probe it.
#
# Faults (-fault): open:NET (gap in NET's trunk, else track), short:N1,N2
# (met3 patch with via2 on both tracks), spacing (met1 slab 0.10 um from a
# bulk-tie stub), ring_removed / ring_gap (first ringed block), missize:DEV
# (DEV's fingers 20 % wide).
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] config.tcl]
namespace eval eng {
    variable U 200 ;# internal units per micron
    variable gcache {}
    variable C
    array set C {
        gap 0.34 dgap 0.30 ringm 0.35 ringw 0.5 nwov 0.2 secgap 0.7 blkgap 0.6 ringgap 0.7
        tw 0.30 tww 0.6 tsp 0.18 tmarg 0.40 minsep 0.41 ext 0.3 vext 0.04
        trw 0.6 trww 1.6 trbw 1.0 trsp 0.4 pinh 1.0 stub 0.26 strapsp 30.0 newline 4.0
        nwsp 1.4 capsp 1.2 cw 0.6 lane0 0.8 lanep 1.0 lumax 22.0 tapchh 1.4 clgap 3.0
    }
}

proc eng::u {x} { variable U; return [expr {int(round($x*$U))}] }
proc eng::r2 {x} { return [expr {round($x*200.0)/200.0}] }
proc eng::paint {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    magic::paint $layer
}

# ---------------------------------------------------------------- geometry
# rectangles of a cell (internal units) by layer, from its saved .mag
proc eng::cellrects {child top tmpdir} {
    load $child
    set here [pwd]; cd $tmpdir
    save $child
    cd $here
    load $top
    set fn [file join $tmpdir $child.mag]
    set f [open $fn]; set txt [::read $f]; close $f
    file delete -force $fn
    # a .mag file is written at the coarsest scale its coordinates allow:
    # lambda (0.01 um) without a magscale line, else "magscale A B"
    # (coordinates x B/A in 0.005 um units)
    set sc 2.0
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> ma mb]} { set sc [expr {2.0*$ma/$mb}] }
    set layer ""; set R {}
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {$layer eq "checkpaint"} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} { dict lappend R $layer [list [expr {int(round($a*$sc))}] [expr {int(round($b*$sc))}] [expr {int(round($c*$sc))}] [expr {int(round($d*$sc))}]] }
    }
    return $R
}
proc eng::rbbox {rs} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rs { lassign $r a b c d; set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    list $x1 $y1 $x2 $y2
}
# unit geometry (microns, relative to the placed bbox lower-left):
#   w h terms {role {x y0 dir} ...}; stubs start at (x, y0) and run dir
proc eng::fetgeom {R} {
    set all {}; dict for {k v} $R { lappend all {*}$v }
    lassign [rbbox $all] bx1 by1 bx2 by2
    set dc {}
    foreach k {ndiffc pdiffc mvndiffc mvpdiffc} { if {[dict exists $R $k]} { lappend dc {*}[dict get $R $k] } }
    set dc [lsort -integer -index 0 $dc]
    if {[llength $dc] != 2} { error "eng: expected 2 diffusion contacts, got [llength $dc]" }
    set terms {}; set sdr {}
    foreach nm {s d} r $dc {
        lassign $r a b c d
        set top -1e9
        foreach m [dict get $R metal1] { lassign $m ma mb mc md; if {$mc > $a-20 && $ma < $c+20} { set top [expr {max($top,$md)}] } }
        dict set terms $nm [list [expr {(($a+$c)/2.0-$bx1)/200.0}] [expr {($top-$by1)/200.0 - 0.05}] up]
        dict set sdr $nm [list [expr {($b-$by1)/200.0}] [expr {($d-$by1)/200.0}]]
    }
    lassign [lindex [dict get $R polycont] 0] a b c d
    set gb 1e9
    foreach m [dict get $R metal1] { lassign $m ma mb mc md; if {$mc > $a && $ma < $c && $md <= $d+20 && $mb >= $b-20} { set gb [expr {min($gb,$mb)}] } }
    dict set terms g [list [expr {(($a+$c)/2.0-$bx1)/200.0}] [expr {($gb-$by1)/200.0 + 0.05}] down]
    return [dict create w [expr {($bx2-$bx1)/200.0}] h [expr {($by2-$by1)/200.0}] terms $terms rot 0 sdr $sdr]
}
# resistor drawn vertically by the generator, placed rotated by 90 degrees
# (x' = y - by1, y' = bx2 - x): heads left and right, stubs up
proc eng::resgeom {R} {
    set all {}; dict for {k v} $R { lappend all {*}$v }
    lassign [rbbox $all] bx1 by1 bx2 by2
    set cy [expr {($by1+$by2)/2.0}]
    set px 0.6; set py 0.3
    set hi {}; set lo {}
    foreach m [dict get $R metal1] { lassign $m a b c d; if {($b+$d)/2.0 > $cy} { lappend hi $m } else { lappend lo $m } }
    set terms {}
    foreach nm {d s} hs [list $hi $lo] {
        lassign [rbbox $hs] a b c d
        dict set terms $nm [list [expr {(($b+$d)/2.0 - $by1)/200.0 + $px}] [expr {($bx2 - ($a+$c)/2.0)/200.0 + $py}] up]
    }
    # keep-out around the body (implant spacing: rpm.3/rpm.6/poly.9)
    return [dict create w [expr {($by2-$by1)/200.0 + 2*$px}] h [expr {($bx2-$bx1)/200.0 + 2*$py}] terms $terms rot 90 pad [list $px $py]]
}
# MIM capacitor (kit generator): bbox, bottom plate (met3) and top-plate
# contact (mimcapcontact, under the met4 top plate), in microns from the
# lower-left of the bbox
proc eng::capgeom {R} {
    set all {}; dict for {k v} $R { lappend all {*}$v }
    lassign [rbbox $all] bx1 by1 bx2 by2
    set rel {}
    foreach k {metal3 mimcapcontact} {
        lassign [rbbox [dict get $R $k]] a b c d
        dict set rel $k [list [expr {($a-$bx1)/200.0}] [expr {($b-$by1)/200.0}] [expr {($c-$bx1)/200.0}] [expr {($d-$by1)/200.0}]]
    }
    return [dict create w [expr {($bx2-$bx1)/200.0}] h [expr {($by2-$by1)/200.0}] terms {} rot 0 \
        m3 [dict get $rel metal3] plate [dict get $rel mimcapcontact]]
}
# fixed kit devices (placed by the kit generator, not parametrised): generator
# name, size, and stub points {x y0 dir ?li?} per terminal in microns from
# the lower-left; "li" terminals get an mcon on the device's li ring at
# y0+0.17 (found in the kit layout: emitter met1 centre, a pure-li piece of
# the base ring and of the collector ring, at distinct x)
namespace eval eng {
    variable fixed {
        sky130_fd_pr__pnp_05v5_w3p40l3p40 {gen sky130_fd_pr__pnp_05v5_W3p40L3p40 w 6.7 h 6.7
            terms {e {3.35 3.35 up} bs {4.61 5.405 up li} c {1.99 6.14 up li}}}
    }
}
# line kind of a block: n, p (n-well on the main supply) or px (p devices on
# another bulk: each block its own n-well, 1.8 um apart)
proc eng::linekind {kind bulk supplies} {
    if {$kind ne "p" || $bulk eq [lindex $supplies 0]} { return $kind }
    return "px"
}
proc eng::isfixed {model} { variable fixed; return [dict exists $fixed $model] }
proc eng::key {d} {
    if {[dict get $d type] eq "res"} { return [list [dict get $d model] [dict get $d w] [dict get $d l]] }
    if {[dict get $d type] eq "bjt"} { return [list [dict get $d model] 0 0] }
    if {[dict get $d type] eq "cap"} { return [list [dict get $d model] [dict get $d w] [dict get $d l]] }
    return [list [dict get $d model] [lindex [nl::units $d $lay::wfold] 1] [dict get $d l]]
}
proc eng::gen {name key} {
    lassign $key model w l
    variable fixed
    if {[isfixed $model]} {
        magic::gencell sky130::[dict get $fixed $model gen] $name
    } elseif {[nl::iscap $model]} {
        magic::gencell sky130::$model $name w $w l $l m 1 nx 1 ny 1
    } elseif {[nl::isres $model]} {
        magic::gencell sky130::$model $name w $w l $l m 1 nx 1 guard 0
    } else {
        magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    }
}
# measure every unit kind once (in a scratch cell)
proc eng::probe {keys top tmpdir} {
    variable gcache
    load _probe
    snap internal
    set i 0
    foreach k $keys {
        if {[dict exists $gcache $k]} continue
        if {[isfixed [lindex $k 0]]} {
            variable fixed
            set fx [dict get $fixed [lindex $k 0]]
            # keep-out around the kit cell (its implants: psdm.1 0.38)
            set pd 0.4
            set tm {}
            dict for {r v} [dict get $fx terms] { lset v 0 [expr {[lindex $v 0]+$pd}]; lset v 1 [expr {[lindex $v 1]+$pd}]; dict set tm $r $v }
            dict set gcache $k [dict create w [expr {[dict get $fx w]+2*$pd}] h [expr {[dict get $fx h]+2*$pd}] terms $tm rot 0 pad [list $pd $pd]]
            continue
        }
        box values 0 0 0 0
        gen P[incr i] $k
        select cell P$i
        set child [instance list celldef]
        select clear
        set R [cellrects $child _probe $tmpdir]
        load _probe
        if {[nl::iscap [lindex $k 0]]} { dict set gcache $k [capgeom $R]; continue }
        dict set gcache $k [expr {[nl::isres [lindex $k 0]] ? [resgeom $R] : [fetgeom $R]}]
    }
    load $top
    snap internal
    catch {cellname delete _probe}
}
proc eng::geo {key} { variable gcache; return [dict get $gcache $key] }
proc eng::dumpgeo {} { variable gcache; dict for {k g} $gcache { puts "ENGGEO $k w [dict get $g w] h [dict get $g h]" } }

# place one unit with its bbox lower-left at (x,y)
proc eng::place {name key x y} {
    set g [geo $key]
    set px 0; set py 0
    if {[dict exists $g pad]} { lassign [dict get $g pad] px py }
    box values [u [expr {$x+$px}]] [u [expr {$y+$py}]] [u [expr {$x+$px}]] [u [expr {$y+$py}]]
    gen $name $key
    if {[dict get $g rot]} {
        select cell $name
        rotate [dict get $g rot]
        move to [u [expr {$x+$px}]] [u [expr {$y+$py}]]
    }
    select clear
}

# ---------------------------------------------------------------- planning
# common-centroid order of the units of a group: list of {dev count}
proc eng::cc_order {counts} {
    set half {}; set mid {}; set left {}
    foreach dc $counts { lassign $dc d c; dict set left $d [expr {$c/2}]; if {$c % 2} { lappend mid $d } }
    set more 1
    while {$more} {
        set more 0
        dict for {d c} $left { if {$c > 0} { lappend half $d; dict incr left $d -1; set more 1 } }
    }
    return [concat $half $mid [lreverse $half]]
}
# x layout of one line of slots (device names or DUMMY): list of
# {slot xrel} and the width
proc eng::line_xs {slots D dl} {
    variable C
    set x 0.0; set out {}; set last ""
    foreach s $slots {
        if {[string match PAD:* $s]} {
            # digital column padding (N and P lines of a gate kept aligned)
            set x [expr {$x + [string range $s 4 end]}]
            continue
        }
        if {$s eq "DUMMY"} {
            if {$last ne ""} { set x [expr {$x - $C(gap) + $C(dgap)}] }
            lappend out [list $s $x]
            set x [expr {$x + $dl + $C(dgap)}]
            set last d
        } else {
            set g [geo [key [dict get $D $s]]]
            lappend out [list $s $x]
            set x [expr {$x + [dict get $g w] + $C(gap)}]
            set last u
        }
    }
    set x [expr {$x - ($last eq "d" ? $C(dgap) : $C(gap))}]
    return [list $out [r2 $x]]
}
proc eng::slots_w {slots D dl} { return [lindex [line_xs $slots $D $dl] 1] }
# split a block's unit sequence into lines no wider than Wi
proc eng::split_block {b D Wi} {
    set units [dict get $b units]
    set dum [expr {[dict get $b matched] && [dict get $b dummies]}]
    set dl [dict get $b dl]
    set wrap [expr {$dum ? [list DUMMY] : {}}]
    if {[dict get $b matched] || [dict get $b even]} {
        # equal unit counts per line, serpentine (keeps the common centroid)
        set n [llength $units]
        for {set k 1} {$k <= $n} {incr k} {
            set per [expr {int(ceil($n / double($k)))}]
            set lines {}; set ok 1
            for {set i 0} {$i < $n} {incr i $per} {
                set ln [lrange $units $i [expr {$i+$per-1}]]
                if {[llength $lines] % 2 && [dict get $b matched]} { set ln [lreverse $ln] }
                set ln [concat $wrap $ln $wrap]
                if {[slots_w $ln $D $dl] > $Wi} { set ok 0 }
                lappend lines $ln
            }
            if {$ok || $per == 1} { return $lines }
        }
    }
    set lines {}; set cur {}
    foreach n $units {
        set try [concat $cur [list $n]]
        if {[llength $cur] && [slots_w $try $D $dl] > $Wi} { lappend lines $cur; set cur [list $n] } else { set cur $try }
    }
    if {[llength $cur]} { lappend lines $cur }
    return $lines
}
proc eng::lineh {slots D} {
    set h 0.0
    foreach s $slots { if {$s ne "DUMMY" && ![string match PAD:* $s]} { set h [expr {max($h, [dict get [geo [key [dict get $D $s]]] h])}] } }
    return $h
}
# outer margin of a block: devices to the outer ring edge
proc eng::bmargin {b} {
    variable C
    if {[dict get $b strip]} { return $C(ringm) }
    if {![dict get $b ring]} { return 0.0 }
    return [expr {$C(ringm) + $C(ringw)}]
}
proc eng::bdepth {b {side top}} {
    variable C
    if {[dict get $b strip]} { return [expr {$side eq "bot" ? $C(ringm) + $C(ringw) : 0.0}] }
    set m [bmargin $b]
    if {[dict get $b kind] eq "p" && [dict get $b ring]} { set m [expr {$m + $C(nwov)}] }
    return $m
}

# first-fit-decreasing skyline packing of blocks into lines of width Wc
# returns {lines placements}: lines = list of {kind sec}, placements =
# dict bid -> {line0 nlines x0 w blines}
proc eng::pack {blocks order D Wc X0 nlf} {
    variable C
    set lines {}; set fill {}; set pl {}
    foreach {sec kind} $order {
        set mine {}
        dict for {bid b} $blocks { if {[dict get $b sec] eq $sec && [dict get $b lk] eq $kind && ![dict get $b digital]} { lappend mine $bid } }
        if {![llength $mine]} continue
        set info {}
        foreach bid $mine {
            set b [dict get $blocks $bid]
            set m [bmargin $b]
            set bl [split_block $b $D [expr {$Wc - 2*$m}]]
            set w 0; set h 0
            foreach ln $bl { set w [expr {max($w, [slots_w $ln $D [dict get $b dl]])}]; set h [expr {max($h, [lineh $ln $D])}] }
            lappend info [list $bid [llength $bl] [expr {$w + 2*$m}] $h $bl]
        }
        # tallest first (tall lines form first), then wider
        set info [lsort -real -decreasing -index 2 $info]
        set info [lsort -real -decreasing -index 3 $info]
        set first [llength $lines]
        foreach it $info {
            lassign $it bid nl w h bl
            # cost = area wasted: the block in a taller line, or the
            # line's present contents when the block makes it taller; a new
            # line costs a channel share
            set best ""; set bestc [expr {($C(newline) * $Wc + $nlf * $h * max(0, $Wc - $w)) * $nl}]
            for {set i $first} {$i + $nl <= [llength $lines]} {incr i} {
                set x0 $X0; set cost 0.0
                for {set j $i} {$j < $i+$nl} {incr j} {
                    set f [lindex $fill $j]
                    if {$f > $X0} { set x0 [expr {max($x0, $f + ($kind eq "px" ? $C(nwsp) + 2*$C(nwov) : $C(blkgap)))}] }
                    set H [lindex $lines $j 2]
                    set cost [expr {$cost + ($h <= $H ? $w*($H-$h) : ($f-$X0)*($h-$H))}]
                }
                if {$x0 + $w > $X0 + $Wc + 1e-6} continue
                set cost [expr {$cost + 0.01*$x0}]
                if {$cost < $bestc} { set bestc $cost; set best [list $i $x0] }
            }
            if {$best eq ""} {
                set i [llength $lines]
                for {set j 0} {$j < $nl} {incr j} { lappend lines [list $kind $sec 0.0]; lappend fill $X0 }
                set best [list $i $X0]
            }
            lassign $best i x0
            for {set j $i} {$j < $i+$nl} {incr j} {
                lset fill $j [expr {$x0 + $w}]
                set lh [lindex $lines $j 2]
                lset lines $j 2 [expr {max($lh, [lineh [lindex $bl [expr {$j-$i}]] $D])}]
            }
            dict set pl $bid [dict create line0 $i nlines $nl x0 $x0 w $w blines $bl]
        }
    }
    return [list $lines $pl]
}

# nearest x to want (0.01 grid) at which a trunk of width w over channel
# range lo..hi keeps its spacing to the trunks in occ {x w lo hi}
proc eng::freex {want w lo hi occ} {
    variable C
    set bad {}
    foreach t $occ {
        lassign $t xo wo l2 h2
        if {$h2 < $lo || $l2 > $hi} continue
        set d [expr {($w+$wo)/2.0 + $C(trsp)}]
        lappend bad [list [expr {floor(($xo-$d)*100)/100.0}] [expr {ceil(($xo+$d)*100)/100.0}]]
    }
    set want [expr {round($want*100)/100.0}]
    set cands [list $want]
    foreach b $bad { lappend cands {*}$b }
    set best ""; set bd 1e18
    foreach c $cands {
        set ok 1
        foreach b $bad { if {$c > [lindex $b 0]+1e-6 && $c < [lindex $b 1]-1e-6} { set ok 0; break } }
        if {$ok && abs($c-$want) < $bd} { set bd [expr {abs($c-$want)}]; set best $c }
    }
    return $best
}

# left-edge track assignment with vertical constraints.
# iv: net -> {a b w}; below: net -> nets that must lie below it.
# returns list of tracks, each {width nets}
proc eng::tracks_le {iv below ch} {
    variable C
    set left [dict keys $iv]
    set placed {}
    set tracks {}
    while {[llength $left]} {
        set ready {}
        foreach n $left {
            set ok 1
            if {[dict exists $below $n]} { foreach p [dict get $below $n] { if {![dict exists $placed $p]} { set ok 0; break } } }
            if {$ok} { lappend ready [list $n {*}[dict get $iv $n]] }
        }
        if {![llength $ready]} { error "eng: channel $ch: cyclic vertical constraints among {$left}" }
        set ready [lsort -real -index 1 $ready]
        set cur {}; set last -1e18; set w 0
        foreach r $ready {
            lassign $r n a b nw
            if {$a >= $last + $C(tsp)} { lappend cur $n; set last $b; set w [expr {max($w,$nw)}] }
        }
        foreach n $cur { dict set placed $n 1 }
        set nl {}
        foreach n $left { if {![dict exists $placed $n]} { lappend nl $n } }
        set left $nl
        lappend tracks [list $w $cur]
    }
    return $tracks
}

# ---------------------------------------------------------------- digital
# Standard-cell-like order of the digital devices: gates (devices of one
# subcircuit instance) in netlist order, each gate's N units on the N line
# and its P units on the P line in one column (the narrower side padded), so
# that a gate's N and P devices sit on top of each other and neighbouring
# gates are neighbours.  Within a gate the devices are permuted and turned
# (source and drain swapped: a single-finger MOS is symmetric, and netgen
# permutes them) so that as many adjacent units as possible face each other
# with the same net: those stripes are joined by a met1 bridge (shared
# diffusion-like) and need no channel stub (eng::bridges).
# Returns a list of {Nslots Pslots gate}; swaps s/d in the caller's D.
proc eng::dig_arrange {dg Dvar} {
    upvar 1 $Dvar D
    variable C
    set gates {}; set gorder {}
    foreach d $dg {
        set n [dict get $d name]
        set gid [regsub {_[^_]+$} $n ""]
        if {![dict exists $gates $gid]} { lappend gorder $gid; dict set gates $gid n {}; dict set gates $gid p {} }
        set k [kindof $d]
        dict set gates $gid $k [concat [dict get $gates $gid $k] [list $n]]
    }
    set last {n "" p ""}
    set out {}
    foreach gid $gorder {
        set sl {}
        foreach k {n p} {
            set devs [dict get $gates $gid $k]
            lassign [dig_best $devs [dict get $last $k] D] seq flips
            foreach n $devs f $flips { if {$f} { set s [dict get $D $n s]; dict set D $n s [dict get $D $n d]; dict set D $n d $s } }
            set slots {}
            foreach n $seq { for {set i 0} {$i < [nunits [dict get $D $n]]} {incr i} { lappend slots $n } }
            if {[llength $slots]} {
                set ln [lindex $slots end]
                dict set last $k [expr {[dict get $D $ln type] eq "fet" ? [dict get $D $ln d] : ""}]
            }
            dict set sl $k $slots
        }
        set wn [slots_w [dict get $sl n] $D 0]
        set wp [slots_w [dict get $sl p] $D 0]
        set ns [dict get $sl n]; set ps [dict get $sl p]
        if {![llength $ns]} { set wn [expr {-$C(gap)}] }
        if {![llength $ps]} { set wp [expr {-$C(gap)}] }
        if {$wn < $wp - 1e-6} { lappend ns "PAD:[r2 [expr {$wp - $wn}]]" }
        if {$wp < $wn - 1e-6} { lappend ps "PAD:[r2 [expr {$wn - $wp}]]" }
        lappend out [list $ns $ps $gid]
    }
    return $out
}
# best order and orientation of one gate's devices of one kind: the most
# adjacent equal nets (the previous gate's last right-hand net counts);
# returns {order flips(in the given device order)}
proc eng::dig_best {devs prev Dvar} {
    upvar 1 $Dvar D
    set n [llength $devs]
    if {!$n} { return [list {} {}] }
    set perms [list $devs]
    if {$n <= 4} { set perms [perms $devs] }
    set best ""; set bs -1
    foreach p $perms {
        set nf [expr {$n <= 4 ? (1 << $n) : 1}]
        for {set m 0} {$m < $nf} {incr m} {
            set sc 0; set r $prev
            set fl {}
            foreach dn $p {
                set i [lsearch -exact $devs $dn]
                set f [expr {($m >> $i) & 1}]
                set d [dict get $D $dn]
                if {[dict get $d type] ne "fet"} { set r ""; continue }
                set ls [expr {$f ? [dict get $d d] : [dict get $d s]}]
                set rs [expr {$f ? [dict get $d s] : [dict get $d d]}]
                set k [nunits $d]
                if {$r ne "" && $ls eq $r} { incr sc 2 }
                # units of one device in a row: each d faces the next unit s
                if {$k > 1 && $ls eq $rs} { incr sc [expr {2*($k-1)}] }
                set r $rs
            }
            if {$sc > $bs} {
                set bs $sc; set fl {}
                for {set i 0} {$i < $n} {incr i} { lappend fl [expr {($m >> $i) & 1}] }
                set best [list $p $fl]
            }
        }
    }
    return $best
}
proc eng::perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        set rest [lsearch -all -inline -not -exact $l $x]
        foreach p [perms $rest] { lappend out [concat [list $x] $p] }
    }
    return $out
}
# adjacent units of a digital line whose facing source/drain stripes carry
# the same net: {li xa xb ylo yhi net} bridges (met1 between the stripe
# centres over the overlap of the two contacts) and the stubs they make
# redundant, as {li x} of the right-hand unit's left stripe
proc eng::bridges {units D lines} {
    variable C
    set byline {}
    foreach u $units { lassign $u dev k li x; dict lappend byline $li [list $x $dev $k] }
    set br {}; set drop {}
    dict for {li us} $byline {
        if {[lindex $lines $li 1] ne "digital"} continue
        set us [lsort -real -index 0 $us]
        for {set i 1} {$i < [llength $us]} {incr i} {
            lassign [lindex $us $i-1] xa da ka
            lassign [lindex $us $i] xb db kb
            set A [dict get $D $da]; set B [dict get $D $db]
            if {[dict get $A type] ne "fet" || [dict get $B type] ne "fet"} continue
            set ga [geo $ka]; set gb [geo $kb]
            # every unit has s on the left and d on the right (eng::fetgeom)
            set na [dict get $A d]; set nb [dict get $B s]
            if {$na ne $nb} continue
            if {$xb - ($xa + [dict get $ga w]) > $C(gap) + 0.2} continue
            lassign [dict get $ga sdr d] a1 a2
            lassign [dict get $gb sdr s] b1 b2
            set lo [expr {max($a1,$b1)}]; set hi [expr {min($a2,$b2)}]
            if {$hi - $lo < 0.2} continue
            set xl [expr {$xa + [lindex [dict get $ga terms d] 0]}]
            set xr [expr {$xb + [lindex [dict get $gb terms s] 0]}]
            # up to where the stubs start (a stub overhangs its stripe: a bridge
            # ending at the contact top left a 0.01 um notch, met1.2)
            set hi [expr {max([lindex [dict get $ga terms d] 1], [lindex [dict get $gb terms s] 1]) + 0.01}]
            lappend br [list $li [r2 $xl] [r2 $xr] $lo $hi $na]
            lappend drop [list $li [r2 $xr] $na]
        }
    }
    return [list $br $drop]
}

# ---------------------------------------------------------------- build
proc eng::build {cell spice args} {
    variable C
    array set o {-sections {} -fault "" -out "" -supplies {vdd vss} -wide {vdd vss} -dummies 1 -width {} -aspect 2.5 -straps {} -digrows {} -digbreak {} -labels {}}
    set o(-digital) $lay::digital
    array set o $args
    set ::eng::strapnets $o(-straps)
    set ::eng::labelnets $o(-labels)
    set ::eng::digrows $o(-digrows)
    set ::eng::digbreak $o(-digbreak)
    set subs [nl::read $spice]
    set ports [dict get $subs $cell ports]
    set devs [nl::flatten $subs $cell]
    set fault $o(-fault)
    set tmpdir [file normalize $o(-out)]
    set D {}
    foreach d $devs { dict set D [dict get $d name] $d }
    if {[regexp {^missize:(.+)$} $fault -> md]} {
        if {![dict exists $D $md]} { error "eng: missize: no device $md" }
        dict set D $md w [expr {[dict get $D $md w]*1.2}]
    }
    set digital $o(-digital)
    if {$cell in $digital} { foreach d $devs { lappend digital [dict get $d origin] } }
    set an {}; set dg {}
    # MIM capacitors sit in a column beside the array (met3/met4 only)
    set caps {}
    foreach d [dict values $D] {
        if {[dict get $d type] eq "cap"} { lappend caps [dict get $d name]; continue }
        if {[dict get $d origin] in $digital} { lappend dg $d } else { lappend an $d }
    }
    set mixed [expr {[llength $an] && [llength $dg]}]
    proc ::eng::nunits {d} { lindex [nl::units $d $lay::wfold] 0 }
    proc ::eng::kindof {d} { expr {[dict get $d type] in {res bjt} ? "n" : [nl::kind [dict get $d model]]} }
    # ---- blocks
    set blocks {}; set bi 0
    set mk {sec kind bulk ring matched digital even units dl name dummies}
    proc ::eng::mkblock {args} {
        set b [dict create ring 1 matched 0 digital 0 even 0 dl 0 dummies 0 strip 0]
        foreach {k v} $args { dict set b $k $v }
        if {![dict exists $b lk]} { dict set b lk [dict get $b kind] }
        return $b
    }
    set groups [nl::groups $an $o(-supplies)]
    set grouped [concat {*}$groups]
    foreach g $groups {
        set counts {}
        foreach n $g { lappend counts [list $n [nunits [dict get $D $n]]] }
        set d0 [dict get $D [lindex $g 0]]
        dict set blocks [incr bi] [mkblock sec analog kind [kindof $d0] bulk [dict get $d0 b] matched 1 \
            units [cc_order $counts] dl [dict get $d0 l] name [join $g _] dummies $o(-dummies) \
            lk [linekind [kindof $d0] [dict get $d0 b] $o(-supplies)]]
    }
    set rest {}
    foreach d $an {
        if {[dict get $d name] in $grouped} continue
        # thick-oxide (3.3/5 V) devices get blocks of their own
        set ox [expr {[regexp {_0[35]v[0-9]_} [dict get $d model]] ? "mv" : "lv"}]
        dict lappend rest "[kindof $d] [dict get $d b] $ox" [dict get $d name]
    }
    foreach kb [lsort [dict keys $rest]] {
        lassign $kb k b ox
        set units {}
        foreach n [dict get $rest $kb] { for {set i 0} {$i < [nunits [dict get $D $n]]} {incr i} { lappend units $n } }
        dict set blocks [incr bi] [mkblock sec analog kind $k bulk $b units $units name misc_${k}_${b}[expr {$ox eq "mv" ? "_mv" : ""}] \
            lk [linekind $k $b $o(-supplies)]]
    }
    set dgN {}; set dgP {}; set dbulk {}
    foreach d $dg {
        if {[dict get $d type] ni {fet res}} { error "eng: digital device [dict get $d name] is neither a transistor nor a poly resistor" }
        for {set i 0} {$i < [nunits $d]} {incr i} {
            if {[kindof $d] eq "n"} { lappend dgN [dict get $d name]; dict set dbulk n [dict get $d b] } else { lappend dgP [dict get $d name]; dict set dbulk p [dict get $d b] }
        }
    }
    # ---- unit geometry
    set keys {}
    foreach d [dict values $D] { lappend keys [key $d] }
    probe [lsort -unique $keys] $cell $tmpdir
    # digital: gate columns in logic order, S/D turned for shared stripes
    set dgroups {}
    if {[llength $dg]} { set dgroups [dig_arrange $dg D] }
    # unmatched blocks: devices that share a gate net that is no supply
    # (mirrors of unequal unit W: diode and output) form a cluster whose
    # units stay together in netlist order, so that they sit side by side on
    # one source rail (a mirror split over lines far apart showed a 1.3 %
    # post-layout DN/UP error from the supply drop between them); clusters
    # tallest first, so that each line holds units of similar height.
    # ucl: cluster index of each unit (explode cuts lines by height only
    # between clusters)
    dict for {bid b} $blocks {
        if {[dict get $b matched]} continue
        set devl {}
        foreach u [dict get $b units] { if {$u ni $devl} { lappend devl $u } }
        set cl {}
        foreach n $devl { dict set cl $n $n }
        proc ::eng::_cl {cl n} { while {[dict get $cl $n] ne $n} { set n [dict get $cl $n] }; return $n }
        foreach a $devl {
            foreach c $devl {
                if {$a eq $c} break
                set ga [dict get $D $a g]
                if {$ga eq "" || $ga in $o(-supplies) || $ga ne [dict get $D $c g]} continue
                dict set cl [_cl $cl $a] [_cl $cl $c]
            }
        }
        set members {}; set hmax {}
        foreach n $devl {
            set r [_cl $cl $n]
            dict lappend members $r $n
            set h [dict get [geo [key [dict get $D $n]]] h]
            if {![dict exists $hmax $r] || $h > [dict get $hmax $r]} { dict set hmax $r $h }
        }
        set order {}
        dict for {r h} $hmax { lappend order [list $r $h] }
        set su {}; set ucl {}; set ci 0
        foreach x [lsort -real -decreasing -index 1 $order] {
            foreach n [dict get $members [lindex $x 0]] {
                foreach u [dict get $b units] { if {$u eq $n} { lappend su $u; lappend ucl $ci } }
            }
            incr ci
        }
        dict set blocks $bid units $su
        dict set blocks $bid ucl $ucl
    }
    # ---- plan for several widths, keep the smallest bounding box
    set sections {}
    if {[llength $an]} { lappend sections analog }
    if {[llength $dg]} { lappend sections digital }
    set secring {}
    foreach s $sections { dict set secring $s [expr {$mixed || $s eq "digital"}] }
    set X0 [expr {[llength $dg] ? $C(secgap) + $C(ringw) : 0.0}]
    set area 0.0
    foreach d [dict values $D] { if {[dict get $d type] eq "cap"} continue; set g [geo [key $d]]; set area [expr {$area + [nunits $d]*([dict get $g w]+0.5)*([dict get $g h]+0.5)}] }
    set minw 0.0
    dict for {bid b} $blocks {
        foreach u [dict get $b units] { set minw [expr {max($minw, [dict get [geo [key [dict get $D $u]]] w] + 2*[bmargin $b] + 2*([dict get $b dl]+$C(dgap)))}] }
    }
    if {[llength $o(-width)]} { set cands $o(-width) } else {
        set s0 [expr {sqrt($area*2.2)}]
        set cands {}
        foreach f {0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.07 1.15 1.22 1.3 1.4 1.5 1.75 2.0 2.4} { lappend cands [expr {max($minw, $s0*$f)}] }
        set cands [lsort -real -unique $cands]
    }
    variable seen {}
    set best ""; set bestA 1e18
    # two passes: the candidates, then widths within +-4 % (1 % steps) of
    # the three best (the box area is a ragged function of the width)
    set score {}
    for {set pass 1} {$pass <= 2} {incr pass} {
      if {$pass == 2} {
        if {[llength $o(-width)] || ![dict size $score]} break
        set top {}
        dict for {w a} $score { lappend top [list $w $a] }
        set cands {}
        foreach t [lrange [lsort -real -index 1 $top] 0 2] {
            foreach f {0.96 0.97 0.98 0.99 1.01 1.02 1.03 1.04} {
                set w [expr {max($minw, [lindex $t 0]*$f)}]
                if {![dict exists $score $w]} { lappend cands $w }
            }
        }
      }
    foreach Wc $cands {
      foreach nlf {0.0 0.3 0.6} {
        # a plan whose channel constraints are cyclic is dropped
        set t0 [tcl::clock::milliseconds]
        if {[catch {plan $blocks $D $ports $sections $secring $dgroups $dgP $dbulk $Wc $X0 $o(-wide) $nlf $caps} p]} {
            if {[string match "*duplicate placement*" $p]} continue
            if {![string match "*cyclic vertical*" $p]} { error $p $::errorInfo }
            puts [format "ENG plan width %.1f/%.1f: dropped (%s)" $Wc $nlf $p]
            continue
        }
        lassign [dict get $p bbox] x1 y1 x2 y2
        set W [expr {$x2-$x1}]; set H [expr {$y2-$y1}]
        set A [expr {$W*$H}]
        set asp [expr {max($W/$H, $H/$W)}]
        set lh 0; foreach l [dict get $p lines] { set lh [expr {$lh + [lindex $l 2]}] }
        set nt 0; foreach t [dict get $p tys] { incr nt [llength [lsort -unique [dict values $t]]] }
        puts [format "ENG plan width %.1f/%.1f: %.1f x %.1f um = %.0f um2 (lines %d, %.1f um; channels %.1f um, %d tracks; trunks %d; %d ms)" $Wc $nlf $W $H $A [dict get $p L] $lh [tcl::mathop::+ {*}[dict get $p chH]] $nt [llength [dict get $p trunks]] [expr {[tcl::clock::milliseconds]-$t0}]]
        if {$asp > $o(-aspect)} { set A [expr {$A * (1 + ($asp - $o(-aspect)))}] }
        if {![dict exists $score $Wc] || $A < [dict get $score $Wc]} { dict set score $Wc $A }
        if {$A < $bestA} { set bestA $A; set best $p }
      }
    }
    }
    if {$best eq ""} { error "eng: no routable plan for $cell" }
    if {[info exists ::env(ENG_DEBUG)]} {
        dumpgeo
        set i 0
        foreach l [dict get $best lines] {
            set ua 0.0; set bl {}
            foreach u [dict get $best units] { lassign $u dev k li x; if {$li == $i} { set g [geo $k]; set ua [expr {$ua + [dict get $g w]*[dict get $g h]}] } }
            dict for {bid v} [dict get $best pl] { if {$i >= [dict get $v line0] && $i < [dict get $v line0]+[dict get $v nlines]} { lappend bl [format "%s:%.1f" [dict get $best blocks $bid name] [dict get $v w]] } }
            puts [format "ENGDBG line %2d %s h %5.1f ch %5.1f units %6.0f um2  %s" $i [lindex $l 0] [lindex $l 2] [lindex [dict get $best chH] $i] $ua $bl]
            incr i
        }
        set c 0
        foreach ty [dict get $best tys] { puts "ENGDBG channel $c: $ty"; dict for {n v} [dict get $best chiv $c] { puts [format "ENGDBG   %-14s %6.2f %6.2f" $n [lindex $v 0] [lindex $v 1]] }; incr c }
        foreach t [dict get $best trunks] { puts "ENGDBG trunk $t" }
    }
    # ---- draw
    draw $cell $best $D $ports $fault $o(-wide)
    return
}

# unmatched analog blocks, per cell width: the units (clusters tallest
# first, see build) are cut into lines; a line also ends, between clusters,
# where the units get much lower than its first.  A run of full lines stays
# one block; every other line becomes a ringed block of its own, so that the
# packer can put short remainders beside other blocks instead of leaving a
# rectangular block's last line half empty
proc eng::explode {blocks D Wc} {
    variable C
    set out {}
    dict for {bid b} $blocks {
        if {[dict get $b matched] || [dict get $b digital] || ![dict get $b ring] || [dict get $b strip]} { dict set out $bid $b; continue }
        set Wi [expr {$Wc - 2*[bmargin $b]}]
        set pieces {}; set cur {}; set h0 0.0; set c0 -1
        set ucl [expr {[dict exists $b ucl] ? [dict get $b ucl] : {}}]
        foreach u [dict get $b units] c $ucl {
            set h [dict get [geo [key [dict get $D $u]]] h]
            set try [concat $cur [list $u]]
            set full [expr {[llength $cur] && [slots_w $try $D 0] > $Wi}]
            if {[llength $cur] && (($h < 0.6*$h0 && $c ne $c0) || $full)} {
                # a run of full lines stays one block (no rings between them)
                if {[llength $pieces] && [lindex $pieces end 0] && $full} {
                    lset pieces end 1 [concat [lindex $pieces end 1] $cur]
                    lset pieces end 2 [expr {[lindex $pieces end 2] + 1}]
                } else { lappend pieces [list $full $cur 1] }
                set cur [list $u]; set h0 $h
            } else {
                if {![llength $cur]} { set h0 $h }
                set cur $try
            }
            set c0 $c
        }
        if {[llength $cur]} { lappend pieces [list 0 $cur 1] }
        set i 0
        foreach pc $pieces {
            lassign $pc - us nl
            incr i
            dict set out $bid.$i [dict replace $b units $us ucl {} name [dict get $b name]_$i]
        }
    }
    return $out
}

# full placement and routing plan for cell width Wc (no drawing)
proc eng::plan {blocks D ports sections secring dgN dgP dbulk Wc X0 wide nlf {caps {}}} {
    variable C
    set blocks [explode $blocks $D $Wc]
    # ---- lines
    set lines {}; set pl {}
    foreach sec $sections {
        if {$sec eq "digital"} {
            # N/P line pairs of gate columns (eng::dig_arrange, passed in
            # dgN): a line pair takes whole gates, in logic order, up to the
            # width (or, with -digrows K, about 1/K of the total each)
            set bN [mkblock sec digital kind n bulk [dict get $dbulk n] ring 0 strip 1 digital 1 even 1 units {} name dig_n]
            set bP [mkblock sec digital kind p bulk [dict get $dbulk p] ring 1 digital 1 even 1 units {} name dig_p]
            set Wi [expr {$Wc - 2*[bmargin $bP]}]
            set gw {}; set tot 0.0
            foreach g $dgN {
                lassign $g ns ps
                set w [expr {max([slots_w $ns $D 0], [slots_w $ps $D 0]) + $C(gap)}]
                lappend gw $w; set tot [expr {$tot + $w}]
            }
            variable digrows
            if {[llength $digrows]} { set Wi [expr {$tot / $digrows + 0.01}] }
            set parts(n) {}; set parts(p) {}; set cn {}; set cp {}; set cw 0.0
            foreach g $dgN w $gw {
                lassign $g ns ps
                # -digbreak GATES: a new line pair starts at each of these gates
                variable digbreak
                set brk [expr {[lindex $g 2] in $digbreak}]
                if {[llength $cn$cp] && ($brk || (![llength $digbreak] && $cw + $w > $Wi + $C(gap) && !([llength $digrows] && [llength $parts(n)] >= $digrows - 1)))} {
                    lappend parts(n) $cn; lappend parts(p) $cp
                    set cn {}; set cp {}; set cw 0.0
                }
                set cn [concat $cn $ns]; set cp [concat $cp $ps]; set cw [expr {$cw + $w}]
            }
            if {[llength $cn$cp]} { lappend parts(n) $cn; lappend parts(p) $cp }
            set k [llength $parts(n)]
            for {set i 0} {$i < $k} {incr i} {
                foreach kk {n p} b [list $bN $bP] {
                    set ln [lindex $parts($kk) $i]
                    if {![llength $ln]} continue
                    set bid "d$kk$i"
                    dict set blocks $bid [dict replace $b units $ln name "dig_${kk}$i"]
                    set m [bmargin [dict get $blocks $bid]]
                    lappend lines [list $kk $sec [lineh $ln $D]]
                    dict set pl $bid [dict create line0 [expr {[llength $lines]-1}] nlines 1 x0 $X0 \
                        w [expr {[slots_w $ln $D 0] + 2*$m}] blines [list $ln]]
                }
            }
        } else {
            # line kinds: n, p (n-well on the main supply), then one kind per
            # other p bulk (own n-well, at n-well spacing from the others)
            set ks {}
            dict for {bid b} $blocks { if {[dict get $b sec] eq $sec && ![dict get $b digital]} { dict set ks [dict get $b lk] 1 } }
            set order [list $sec n $sec p]
            foreach k [lsort [dict keys $ks]] { if {$k ni {n p}} { lappend order $sec $k } }
            lassign [pack $blocks $order $D $Wc $X0 $nlf] ls p
            set off [llength $lines]
            foreach l $ls { lappend lines $l }
            dict for {bid v} $p { dict set v line0 [expr {[dict get $v line0]+$off}]; dict set pl $bid $v }
        }
    }
    # the same placement from another packing weight: route it only once
    variable seen
    set sig [list $lines $pl]
    if {[dict exists $seen $sig]} { error "eng: duplicate placement" }
    dict set seen $sig 1
    set L [llength $lines]
    set NC [expr {$L+1}]
    # section extents (lines and x)
    set secinfo {}
    foreach sec $sections {
        set l0 1e9; set l1 -1; set xa 1e18; set xb -1e18
        dict for {bid v} $pl {
            if {[dict get $blocks $bid sec] ne $sec} continue
            set l0 [expr {min($l0, [dict get $v line0])}]; set l1 [expr {max($l1, [dict get $v line0]+[dict get $v nlines]-1)}]
            set xa [expr {min($xa, [dict get $v x0])}]; set xb [expr {max($xb, [dict get $v x0]+[dict get $v w])}]
        }
        dict set secinfo $sec [dict create l0 $l0 l1 $l1 x1 [expr {$xa - $C(secgap) - $C(ringw)}] x2 [expr {$xb + $C(secgap) + $C(ringw)}] ring [dict get $secring $sec]]
    }
    # ---- stubs: per channel, lower (from the line below, running up) and
    # upper (from the line above, running down): {net x line y0rel}
    set lower {}; set upper {}
    set units {}   ;# {dev key line x}
    set dummies {} ;# {line x l hb}
    set ties {}    ;# {net x line y0rel}
    dict for {bid v} $pl {
        set b [dict get $blocks $bid]
        set m [bmargin $b]
        set li [dict get $v line0]
        foreach ln [dict get $v blines] {
            lassign [line_xs $ln $D [dict get $b dl]] xs
            set hb [lineh $ln $D]
            foreach sx $xs {
                lassign $sx s xr
                set x [expr {[dict get $v x0] + $m + $xr}]
                if {$s eq "DUMMY"} { lappend dummies [list $li $x [dict get $b dl] $hb]; continue }
                set d [dict get $D $s]
                set k [key $d]
                lappend units [list $s $k $li $x]
                dict for {role t} [dict get [geo $k] terms] {
                    lassign $t tx ty dir
                    set net [dict get $d $role]
                    if {$dir eq "up"} {
                        set sk [expr {[dict exists [geo $k] sdr $role] ? [concat sd [dict get [geo $k] sdr $role]] : {}}]
                        dict lappend lower [expr {$li+1}] [list $net [r2 [expr {$x+$tx}]] $li $ty $sk]
                    } else {
                        dict lappend upper $li [list $net [r2 [expr {$x+$tx}]] $li $ty]
                    }
                }
            }
            incr li
        }
        if {[dict get $b ring]} {
            set ll [expr {[dict get $v line0]+[dict get $v nlines]-1}]
            set t [list [dict get $b bulk] [r2 [expr {[dict get $v x0] + $C(ringw)/2}]] $ll 0.02 tie]
            lappend ties $t
            dict lappend lower [expr {$ll+1}] $t
        }
    }
    dict for {sec si} $secinfo {
        if {![dict get $si ring]} continue
        set bulk [expr {[dict exists $dbulk n] ? [dict get $dbulk n] : "vss"}]
        set t [list $bulk [r2 [expr {[dict get $si x1] + $C(ringw)/2}]] [dict get $si l1] 0.02 tie]
        lappend ties $t
        dict lappend lower [expr {[dict get $si l1]+1}] $t
    }
    # ---- digital bridges (eng::bridges): facing stripes of one net joined
    # in met1, their stubs dropped; a net that the bridges join entirely
    # (e.g. the node inside a NAND stack) needs no channel at all
    lassign [bridges $units $D $lines] bridges bdrop
    if {[llength $bdrop]} {
        set dk {}
        foreach d $bdrop { lassign $d li x net; dict set dk "[expr {$li+1}] $x $net" 1 }
        set nl {}
        dict for {c ss} $lower {
            set keep {}
            foreach s $ss { lassign $s net x; if {![dict exists $dk "$c $x $net"]} { lappend keep $s } }
            dict set nl $c $keep
        }
        set lower $nl
        set cnt {}
        foreach side [list $lower $upper] { dict for {c ss} $side { foreach s $ss { dict lappend cnt [lindex $s 0] [list $c [lindex $s 1]] } } }
        set bn {}; foreach b $bridges { dict set bn [lindex $b 5] 1 }
        dict for {net l} $cnt {
            if {[llength $l] == 1 && [dict exists $bn $net] && $net ni $ports} {
                lassign [lindex $l 0] c x
                set keep {}
                foreach s [dict get $lower $c] { if {!([lindex $s 0] eq $net && [lindex $s 1] == $x)} { lappend keep $s } }
                dict set lower $c $keep
            }
        }
    }
    # ---- digital nets whose terminals form clusters far apart (e.g. a
    # flip-flop output used next to it and again at the reset logic): one
    # trunk per cluster, and the clusters are joined by one track in a
    # single channel (the spine, the channel with terminals in most
    # clusters) instead of a track in every channel spanning them all.  The
    # stubs of cluster k outside the spine are renamed NET@k; trunk NET@k
    # reaches the spine and lands on NET's track there.
    set cbase {}; set cspine {}
    set occ {}
    foreach side {lower upper} {
        dict for {c ss} [set $side] {
            set i 0
            foreach s $ss { dict lappend occ [lindex $s 0] [list $side $c $i [lindex $s 1] [lindex $s 2]]; incr i }
        }
    }
    dict for {net oc} $occ {
        if {$net in $ports || $net in $wide || $net in $::eng::strapnets} continue
        set dig 1
        foreach o $oc { if {[lindex $lines [lindex $o 4] 1] ne "digital"} { set dig 0; break } }
        if {!$dig} continue
        set xs [lsort -real -unique [lmap o $oc {lindex $o 3}]]
        set cl {}; set k 0; set prev ""
        foreach x $xs { if {$prev ne "" && $x - $prev > $C(clgap)} { incr k }; dict set cl $x $k; set prev $x }
        if {$k == 0} continue
        set per {}
        foreach o $oc { lassign $o side c i x; dict set per $c [dict get $cl $x] 1 }
        set cs ""; set best -1
        dict for {c ks} $per { set n [dict size $ks]; if {$n > $best} { set best $n; set cs $c } }
        foreach o $oc {
            lassign $o side c i x
            if {$c == $cs} continue
            set k [dict get $cl $x]
            set l [dict get [set $side] $c]
            lset l $i 0 "$net@$k"
            dict set $side $c $l
            dict set cbase "$net@$k" $net
            dict set cspine "$net@$k" $cs
        }
    }
    # ---- nets: channels and stub xs
    set nch {}; set nxs {}
    foreach side [list $lower $upper] {
        dict for {c ss} $side { foreach s $ss { dict set nch [lindex $s 0] $c 1; dict lappend nxs [lindex $s 0] [lindex $s 1] } }
    }
    # ---- trunks {net x w lo hi}
    set capnets {}
    foreach n $caps { dict set capnets [dict get $D $n d] 1; dict set capnets [dict get $D $n s] 1 }
    set want {}
    foreach net [dict keys $nch] {
        set cs [lsort -integer [dict keys [dict get $nch $net]]]
        # a cluster trunk (see above) also reaches its spine channel
        if {[dict exists $cspine $net]} { set cs [lsort -integer -unique [concat $cs [dict get $cspine $net]]] }
        set isport [expr {$net in $ports}]
        # a net of a MIM cap: its trunk is reserved over the full height
        # (met4 wires to the cap column leave it at any height)
        set iscap [dict exists $capnets $net]
        if {[llength $cs] < 2 && !$isport && !$iscap} continue
        set lo [lindex $cs 0]; set hi [expr {$isport ? $NC : [lindex $cs end]}]
        if {$iscap} { set lo 0; set hi $NC }
        set xs [lsort -real [dict get $nxs $net]]
        if {$net in $wide} {
            set span [expr {[lindex $xs end]-[lindex $xs 0]}]
            set n [expr {max(1, int(round($span / $C(strapsp))))}]
            set w $C(trww)
        } elseif {$net in $::eng::strapnets} { set n 1; set w $C(trbw) } else { set n 1; set w $C(trw) }
        for {set i 0} {$i < $n} {incr i} {
            set xw [lindex $xs [expr {int(($i+0.5)/$n*[llength $xs])}]]
            lappend want [list $net $xw $w $lo $hi]
        }
    }
    foreach p $ports { if {![dict exists $nch $p]} { error "eng: port $p is not connected to any device" } }
    foreach n [dict keys $capnets] { if {![dict exists $nch $n]} { error "eng: net $n connects only capacitors" } }
    # wide trunks first, then by x
    set want [lsort -real -index 1 $want]
    set want [lsort -real -decreasing -index 2 $want]
    set trunks {}; set occ {}
    foreach t $want {
        lassign $t net xw w lo hi
        set x [freex $xw $w $lo $hi $occ]
        lappend occ [list $x $w $lo $hi]
        lappend trunks [list $net $x $w $lo $hi]
    }
    # ---- over-line tracks: a net whose stubs in the channel above line li
    # all come from that line's source/drain stripes (or ring ties) runs on a
    # met2 track over the line instead, via1 straight onto the stripes; the
    # channel loses that net.  Slots from the bottom of the line, the most
    # constrained nets (lowest top) first, disjoint x intervals share a slot.
    set over {}; set overst {}
    set pitch [expr {$C(tw) + $C(tsp)}]
    for {set li 0} {$li < $L} {incr li} {
        set c [expr {$li+1}]
        if {![dict exists $lower $c]} continue
        set upn {}
        if {[dict exists $upper $c]} { foreach s [dict get $upper $c] { dict set upn [lindex $s 0] 1 } }
        set cand {}
        foreach s [dict get $lower $c] { dict lappend cand [lindex $s 0] $s }
        set ok {}
        set lh [lindex $lines $li 2]
        dict for {net ss} $cand {
            if {[dict exists $upn $net]} continue
            # clustered nets keep their spine track in the channel
            if {$net in [dict values $cbase]} continue
            set lo 0.45; set hi [expr {$lh - 0.45}]; set good 1
            set a 1e18; set b -1e18
            foreach s $ss {
                lassign $s - x sl y0 sk
                if {$sl != $li} { set good 0; break }
                if {[lindex $sk 0] eq "sd"} {
                    set lo [expr {max($lo, [lindex $sk 1] + 0.3)}]; set hi [expr {min($hi, [lindex $sk 2] - 0.3)}]
                } elseif {$sk ne "tie"} { set good 0; break }
                set a [expr {min($a, $x-$C(ext))}]; set b [expr {max($b, $x+$C(ext))}]
            }
            if {!$good || $hi < $lo} continue
            foreach t $trunks {
                lassign $t tn tx tw tlo thi
                if {$tn eq $net && $c >= $tlo && $c <= $thi} {
                    set e [expr {max($C(ext), $tw/2.0)}]
                    set a [expr {min($a, $tx-$e)}]; set b [expr {max($b, $tx+$e)}]
                }
            }
            dict set ok $net [list $lo $hi $a $b]
        }
        set left [dict keys $ok]
        set placed {}
        for {set y 0.45} {$y <= $lh - 0.45 + 1e-6 && [llength $left]} {set y [expr {$y + $pitch}]} {
            set el {}
            foreach n $left { lassign [dict get $ok $n] lo hi a b; if {$y >= $lo - 1e-6 && $y <= $hi + 1e-6} { lappend el [list $n $hi $a $b] } }
            set el [lsort -real -index 1 [lsort -real -index 2 $el]]
            set taken {}
            foreach e $el {
                lassign $e n hi a b
                set free 1
                foreach t $taken { if {!($b + $C(tsp) <= [lindex $t 0] || $a >= [lindex $t 1] + $C(tsp))} { set free 0; break } }
                if {!$free} continue
                lappend taken [list $a $b]
                dict lappend over $li [list $n [r2 $y] $a $b $C(tw)]
                dict set placed $n [r2 $y]
            }
            set nl {}; foreach n $left { if {![dict exists $placed $n]} { lappend nl $n } }; set left $nl
        }
        if {![dict size $placed]} continue
        set keep {}
        foreach s [dict get $lower $c] {
            if {[dict exists $placed [lindex $s 0]]} { dict lappend overst $li $s } else { lappend keep $s }
        }
        dict set lower $c $keep
    }
    # ---- channels: intervals, constraints, tracks
    set chtracks {}
    for {set c 0} {$c < $NC} {incr c} {
        set lo [expr {[dict exists $lower $c] ? [dict get $lower $c] : {}}]
        set up [expr {[dict exists $upper $c] ? [dict get $upper $c] : {}}]
        set iv {}
        foreach s [concat $lo $up] {
            lassign $s net x
            set a [expr {$x - $C(ext)}]; set b [expr {$x + $C(ext)}]
            if {[dict exists $iv $net]} { lassign [dict get $iv $net] a0 b0; set a [expr {min($a,$a0)}]; set b [expr {max($b,$b0)}] }
            dict set iv $net [list $a $b [expr {$net in $wide ? $C(tww) : $C(tw)}]]
        }
        foreach t $trunks {
            lassign $t net x w tlo thi
            if {[dict exists $cbase $net] && $c == [dict get $cspine $net]} { set net [dict get $cbase $net] }
            if {![dict exists $iv $net] || $c < $tlo || $c > $thi} continue
            lassign [dict get $iv $net] a b tw
            set e [expr {max($C(ext), $w/2.0)}]
            dict set iv $net [list [expr {min($a,$x-$e)}] [expr {max($b,$x+$e)}] $tw]
        }
        set below {}
        foreach l $lo {
            foreach u $up {
                if {[lindex $l 0] ne [lindex $u 0] && abs([lindex $l 1]-[lindex $u 1]) < $C(minsep)} {
                    dict lappend below [lindex $u 0] [lindex $l 0]
                }
            }
        }
        dict set chtracks $c [tracks_le $iv $below $c]
        dict set chiv $c $iv
    }
    # ---- latch-up: in a tall block (several lines) tap bars run through
    # interior channels so that no diffusion is farther than about 12 um
    # from a tap (LU.2/LU.3: 15 um); tapch: channel -> {kind x1 x2}
    set tapch {}
    dict for {bid v} $pl {
        set b [dict get $blocks $bid]
        if {![dict get $b ring] || [dict get $v nlines] < 2} continue
        set l0 [dict get $v line0]; set l1 [expr {$l0+[dict get $v nlines]-1}]
        set run 0.0
        for {set j $l0} {$j <= $l1} {incr j} {
            set lh [lindex $lines $j 2]
            if {$j > $l0 && $run + $lh + 1.5 > $C(lumax)} {
                dict set tapch $j [list [dict get $b kind] [dict get $v x0] [expr {[dict get $v x0]+[dict get $v w]}]]
                set run 0.0
            }
            set run [expr {$run + $lh + 1.5}]
        }
    }
    # ---- vertical: channel heights, line positions
    # ring depth above/below each line
    set dtop [lrepeat $L 0.0]; set dbot [lrepeat $L 0.0]; set rung [lrepeat $L 0]
    dict for {bid v} $pl {
        set b [dict get $blocks $bid]
        set l0 [dict get $v line0]; set l1 [expr {$l0+[dict get $v nlines]-1}]
        lset dbot $l0 [expr {max([lindex $dbot $l0], [bdepth $b bot])}]
        lset dtop $l1 [expr {max([lindex $dtop $l1], [bdepth $b top])}]
    }
    set secl0 {}; set secl1 {}
    dict for {sec si} $secinfo {
        if {![dict get $si ring]} continue
        set l0 [dict get $si l0]; set l1 [dict get $si l1]; lappend secl0 $l0; lappend secl1 $l1
        lset dbot $l0 [expr {[lindex $dbot $l0] + $C(secgap) + $C(ringw)}]
        lset dtop $l1 [expr {[lindex $dtop $l1] + $C(secgap) + $C(ringw)}]
    }
    set chH {}; set tys {}
    for {set c 0} {$c < $NC} {incr c} {
        set y $C(tmarg); set ty {}
        set tr [dict get $chtracks $c]
        foreach t $tr {
            lassign $t w nets
            set y [expr {$y + $w/2.0}]
            foreach n $nets { dict set ty $n $y }
            set y [expr {$y + $w/2.0 + $C(tsp)}]
        }
        set th [expr {[llength $tr] ? $y - $C(tsp) + $C(tmarg) : 0.0}]
        set dl [expr {$c > 0 ? [lindex $dtop [expr {$c-1}]] : 0.0}]
        set du [expr {$c < $L ? [lindex $dbot $c] : 0.0}]
        if {$c == 0 || $c == $L} { set rh [expr {$dl + $du + 0.2}] } else {
            # ring edges of the same kind need only tap spacing (p lines of a
            # section share one n-well); n against p keeps n-well clearance
            set kb [lindex $lines [expr {$c-1}] 0]; set ka [lindex $lines $c 0]
            set sb [lindex $lines [expr {$c-1}] 1]; set sa [lindex $lines $c 1]
            set secedge [expr {[lsearch -exact $secl1 [expr {$c-1}]] >= 0 || [lsearch -exact $secl0 $c] >= 0}]
            if {$dl == 0 && $du == 0} { set g 0.4 } elseif {$kb eq $ka && $kb ne "px" && $sb eq $sa && !$secedge} {
                set g 0.4
                if {[string match p* $kb]} { set dl [expr {max(0,$dl-$C(nwov))}]; set du [expr {max(0,$du-$C(nwov))}] }
            } elseif {[string match p* $kb] && [string match p* $ka] && ($kb ne $ka || $kb eq "px")} {
                # n-wells on different nets (nwell.2a 1.27)
                set g $C(nwsp)
            } else { set g $C(ringgap) }
            set rh [expr {$dl + $du + $g}]
        }
        set h [r2 [expr {max($th, $rh)}]]
        if {[dict exists $tapch $c]} { set h [expr {max($h, $C(tapchh))}] }
        # tracks centred in the channel when rings need more room
        set off [r2 [expr {($h - $th)/2.0}]]
        dict for {n y} $ty { dict set ty $n [expr {$y + $off}] }
        lappend chH $h
        lappend tys $ty
    }
    set ly {}; set chy {}; set y 0.0
    for {set c 0} {$c < $NC} {incr c} {
        lappend chy $y
        set y [expr {$y + [lindex $chH $c]}]
        if {$c < $L} { lappend ly $y; set y [expr {$y + [lindex $lines $c 2]}] }
    }
    set ytop $y
    # ---- bounding box
    set x1 1e18; set x2 -1e18
    dict for {bid v} $pl { set x1 [expr {min($x1,[dict get $v x0])}]; set x2 [expr {max($x2,[dict get $v x0]+[dict get $v w])}] }
    dict for {sec si} $secinfo { if {[dict get $si ring]} { set x1 [expr {min($x1,[dict get $si x1])}]; set x2 [expr {max($x2,[dict get $si x2])}] } }
    foreach t $trunks { lassign $t net x w; set x1 [expr {min($x1,$x-$w/2)}]; set x2 [expr {max($x2,$x+$w/2)}] }
    dict for {c iv} $chiv { dict for {n v} $iv { set x1 [expr {min($x1,[lindex $v 0])}]; set x2 [expr {max($x2,[lindex $v 1])}] } }
    # ---- MIM caps: a row below the array, under met4 lanes (one per cap
    # net) at y < 0.  A cap net's trunk (reserved over the full height) runs
    # down to its lane (via3); from the lane a met3 stub (via3) drops to
    # the cap: onto its met3 bottom plate, or, for the top plate, to a via3
    # just above the cap whose met4 runs onto the plate.
    # capl {unit key x y}; capr: lanes {net y xa xb}, stubs {net role x ylane}, trext {net x w ylane}
    set capl {}; set ybot 0.0; set capr {}
    if {[llength $caps]} {
        set cnets {}
        foreach n $caps { foreach r {d s} { set nn [dict get $D $n $r]; if {$nn ni $cnets} { lappend cnets $nn } } }
        set lane {}; set i 0
        foreach nn $cnets { dict set lane $nn [expr {-($C(lane0) + $i*$C(lanep))}]; incr i }
        set yL [expr {-($C(lane0) + ($i-1)*$C(lanep))}]
        set yct [r2 [expr {$yL - 2.5}]]
        # cap units left to right
        set x [expr {$x1 + 0.5}]; set hmax 0.0; set cu {}
        foreach n $caps {
            set d [dict get $D $n]; set k [key $d]; set g [geo $k]
            for {set i 1} {$i <= [nunits $d]} {incr i} {
                lappend capl [list ${n}__$i $k [r2 $x] [r2 [expr {$yct - [dict get $g h]}]]]
                lappend cu [list $n [r2 $x] $g]
                set x [expr {$x + [dict get $g w] + $C(capsp)}]
                set hmax [expr {max($hmax, [dict get $g h])}]
            }
        }
        set x2 [expr {max($x2, $x - $C(capsp))}]
        set ybot [r2 [expr {$yct - $hmax}]]
        # each cap net's trunk: the one nearest its caps
        set trx {}
        foreach nn $cnets {
            set xs {}
            foreach c $cu { lassign $c n cx g; if {$nn in [list [dict get $D $n d] [dict get $D $n s]]} { lappend xs [expr {$cx + [dict get $g w]/2}] } }
            set xm [expr {[tcl::mathop::+ {*}$xs]/[llength $xs]}]
            set best ""
            foreach t $trunks { lassign $t tn tx tw; if {$tn eq $nn && ($best eq "" || abs($tx-$xm) < abs([lindex $best 0]-$xm))} { set best [list $tx $tw] } }
            if {$best eq ""} { error "eng: cap net $nn has no trunk" }
            dict set trx $nn $best
            lappend capr [list trext $nn {*}$best [dict get $lane $nn]]
        }
        # stub x: inside the terminal's range, clear of the cap-net trunks
        # and of the other stubs
        set used {}
        foreach c $cu {
            lassign $c n cx g
            lassign [dict get $g plate] px1 py1 px2 py2
            lassign [dict get $g m3] mx1 my1 mx2 my2
            foreach role {d s} lo [list [expr {$cx+$px1+0.6}] [expr {$cx+$mx1+0.6}]] hi [list [expr {$cx+$px2-0.6}] [expr {$cx+$mx2-0.6}]] pref [list [expr {$cx+$px1+0.6}] [expr {$cx+$mx2-0.6}]] {
                set nn [dict get $D $n $role]
                set best ""
                for {set xx $lo} {$xx <= $hi + 1e-6} {set xx [expr {$xx + 0.05}]} {
                    set ok 1
                    dict for {tn tv} $trx { lassign $tv tx tw; if {abs($xx-$tx) < $tw/2 + 0.9} { set ok 0; break } }
                    if {$ok} { foreach u $used { if {abs($xx-$u) < 1.5} { set ok 0; break } } }
                    if {$ok && ($best eq "" || abs($xx-$pref) < abs($best-$pref))} { set best $xx }
                }
                if {$best eq ""} { error "eng: cap $n: no free stub position for $role" }
                set best [r2 $best]
                lappend used $best
                lappend capr [list stub $nn $role $best [dict get $lane $nn] $yct]
            }
        }
        # lanes span their trunk and stubs
        foreach nn $cnets {
            set xs [list [lindex [dict get $trx $nn] 0]]
            foreach s $capr { if {[lindex $s 0] eq "stub" && [lindex $s 1] eq $nn} { lappend xs [lindex $s 3] } }
            lappend capr [list lane $nn [dict get $lane $nn] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    return [dict create over $over overst $overst lines $lines bridges $bridges cbase $cbase cspine $cspine pl $pl blocks $blocks secinfo $secinfo units $units dummies $dummies ties $ties \
        lower $lower upper $upper trunks $trunks chiv $chiv tys $tys chy $chy chH $chH ly $ly ytop $ytop \
        bbox [list $x1 $ybot $x2 $ytop] L $L caps $capl capr $capr tapch $tapch]
}

# ---------------------------------------------------------------- drawing
proc eng::tapbar {kind a b c dd} {
    set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
    set tapc [expr {$kind eq "n" ? "psc" : "nsc"}]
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
proc eng::ring {kind x1 y1 x2 y2 {gap 0}} {
    variable C
    set rw $C(ringw)
    foreach {a b c dd} [list $x1 $y1 $x2 [expr {$y1+$rw}] $x1 [expr {$y2-$rw}] $x2 $y2 \
                           $x1 $y1 [expr {$x1+$rw}] $y2 [expr {$x2-$rw}] $y1 $x2 $y2] {
        tapbar $kind $a $b $c $dd
    }
    if {$gap} {
        set gy1 [expr {($y1+$y2)/2 - 0.5}]
        box values [u [expr {$x2-$rw-0.01}]] [u $gy1] [u [expr {$x2+0.01}]] [u [expr {$gy1+1.0}]]
        foreach l {psd nsd psc nsc li} { magic::erase $l }
    }
}

# A plain met2 label (no port) on NET at its main load: on its track where
# the gate stub of its widest gate load lands (the pump's steering switch for
# up/upb/dn/dnb, the 3-inverter chain input for up_p/dn_p); else mid longest
# track.  Beside the vias, so that plain met2 lies under it.
proc eng::label_net {net D units upper lower segs trunks} {
    set tg ""; set gw 0
    dict for {n d} $D {
        if {[dict get $d type] ne "fet" || [dict get $d g] ne $net} continue
        set w [expr {[dict get $d w]*[dict get $d m]}]
        if {$w > $gw} { set gw $w; set tg $n }
    }
    set pick ""
    dict for {c ss} $upper {
        foreach s $ss {
            lassign $s sn x li
            if {$pick ne "" || ($sn ne $net && ![string match $net@* $sn])} continue
            foreach u $units {
                lassign $u dev k uli ux
                if {$dev ne $tg || $uli != $li || $x < $ux || $x > $ux + [dict get [geo $k] w]} continue
                if {![dict exists $segs $sn]} continue
                foreach sg [dict get $segs $sn] { if {[lindex $sg 0] == $c} { set pick [list $sn $x $sg] } }
            }
        }
    }
    if {$pick eq ""} {
        set bl -1
        foreach sn [dict keys $segs] {
            if {$sn ne $net && ![string match $net@* $sn]} continue
            foreach sg [dict get $segs $sn] {
                lassign $sg c y a b
                if {$b - $a > $bl} { set bl [expr {$b-$a}]; set pick [list $sn [expr {($a+$b)/2}] $sg] }
            }
        }
    }
    if {$pick eq ""} { error "eng: label: net $net has no track" }
    lassign $pick sn x0 sg
    lassign $sg c y a b
    # vias on this track: its stubs and the trunks crossing it
    set vx {}
    foreach side [list $lower $upper] { if {[dict exists $side $c]} { foreach s [dict get $side $c] { if {[lindex $s 0] eq $sn} { lappend vx [lindex $s 1] } } } }
    foreach t $trunks { if {[lindex $t 0] eq $net || [string match $net@* [lindex $t 0]]} { lappend vx [lindex $t 1] } }
    set lx ""
    for {set i 0} {$i < 200 && $lx eq ""} {incr i} {
        foreach x [list [expr {$x0 + $i*0.05}] [expr {$x0 - $i*0.05}]] {
            if {$lx ne "" || $x < $a + 0.15 || $x > $b - 0.15} continue
            set ok 1
            foreach v $vx { if {abs($v - $x) < 0.5} { set ok 0 } }
            if {$ok} { set lx [r2 $x] }
        }
    }
    if {$lx eq ""} { error "eng: label: no via-free spot on the track of $net" }
    box values [u $lx] [u $y] [u $lx] [u $y]
    label $net c metal2
    puts [format "ENG label %s at %.3f %.3f (channel %d, track %s, load %s)" $net $lx $y $c $sn [expr {$tg eq "" ? "-" : $tg}]]
}
proc eng::draw {cell p D ports fault wide} {
    variable C
    dict with p {}
    set top $cell
    load $top
    snap internal
    drc off
    set NC [expr {$L+1}]
    # ---- units and dummies
    set ucount {}
    foreach u $units {
        lassign $u dev k li x
        dict incr ucount $dev
        place "${dev}__[dict get $ucount $dev]" $k $x [lindex $ly $li]
        dict for {role tm} [dict get [geo $k] terms] {
            lassign $tm tx ty dir how
            if {$how eq "li"} {
                set cx [expr {$x+$tx}]; set cy [expr {[lindex $ly $li]+$ty+0.17}]
                paint mcon [expr {$cx-0.085}] [expr {$cy-0.085}] [expr {$cx+0.085}] [expr {$cy+0.085}]
            }
        }
    }
    foreach dm $dummies {
        lassign $dm li x l hb
        set y [lindex $ly $li]
        paint poly $x [expr {$y+0.2}] [expr {$x+$l}] [expr {$y+$hb-0.2}]
    }
    # ---- block rings, n-wells
    set first ""
    set rings {}
    set nw {}
    dict for {bid v} $pl {
        set b [dict get $blocks $bid]
        if {![dict get $b ring]} continue
        if {$first eq "" || ([dict get $b matched] && ![dict get $blocks $first matched])} { set first $bid }
    }
    dict for {bid v} $pl {
        set b [dict get $blocks $bid]
        set l0 [dict get $v line0]; set l1 [expr {$l0+[dict get $v nlines]-1}]
        set m [bmargin $b]
        set x1 [dict get $v x0]; set x2 [expr {$x1+[dict get $v w]}]
        set y1 [expr {[lindex $ly $l0] - $m}]
        set y2 [expr {[lindex $ly $l1] + [lineh [lindex [dict get $v blines] end] $D] + $m}]
        if {[dict get $b strip]} {
            # latch-up tap bar under a digital n line (the section ring is its ring)
            tapbar n $x1 [expr {[lindex $ly $l0]-$C(ringm)-$C(ringw)}] $x2 [expr {[lindex $ly $l0]-$C(ringm)}]
        }
        if {[dict get $b ring]} {
            if {!($fault eq "ring_removed" && $bid eq $first)} {
                ring [dict get $b kind] $x1 $y1 $x2 $y2 [expr {$fault eq "ring_gap" && $bid eq $first}]
                set bx [expr {$x1 + $C(ringw)/2}]; set by [expr {[lindex $ly $l1] + 0.2}]
                paint mcon [expr {$bx-0.085}] [expr {$by-0.085}] [expr {$bx+0.085}] [expr {$by+0.085}]
            }
            lappend rings [list [dict get $b name] [dict get $b kind] $x1 $y1 $x2 $y2]
        }
        if {[dict get $b kind] eq "p"} {
            # one n-well per run of p lines of a section
            set key "[dict get $b sec] $l0"
            set lk [lindex $lines $l0 0]
            for {set j $l0} {$j >= 0 && [lindex $lines $j 0] eq $lk && [lindex $lines $j 1] eq [dict get $b sec]} {incr j -1} { set key "[dict get $b sec] $j" }
            if {[dict get $b lk] eq "px"} { set key "px $bid" }
            set r [list [expr {$x1-$C(nwov)}] [expr {$y1-$C(nwov)}] [expr {$x2+$C(nwov)}] [expr {$y2+$C(nwov)}]]
            if {[dict exists $nw $key]} {
                lassign [dict get $nw $key] a bb c d
                set r [list [expr {min($a,[lindex $r 0])}] [expr {min($bb,[lindex $r 1])}] [expr {max($c,[lindex $r 2])}] [expr {max($d,[lindex $r 3])}]]
            }
            dict set nw $key $r
        }
    }
    dict for {k r} $nw { paint nwell {*}$r }
    # ---- tap bars through tall blocks (joined to the ring's sides)
    dict for {c tb} $tapch {
        lassign $tb kind xa xb
        set yc [expr {[lindex $chy $c] + [lindex $chH $c]/2.0}]
        tapbar $kind $xa [expr {$yc-$C(ringw)/2}] $xb [expr {$yc+$C(ringw)/2}]
    }
    # ---- section rings
    set secr {}
    dict for {sec si} $secinfo {
        if {![dict get $si ring]} continue
        set l0 [dict get $si l0]; set l1 [dict get $si l1]
        # depth below/above = deepest block ring + gap + ring width
        set db 0.0; set dt 0.0
        dict for {bid v} $pl {
            set b [dict get $blocks $bid]
            if {[dict get $b sec] ne $sec} continue
            if {[dict get $v line0] == $l0} { set db [expr {max($db,[bdepth $b bot])}] }
            if {[dict get $v line0]+[dict get $v nlines]-1 == $l1} { set dt [expr {max($dt,[bdepth $b top])}] }
        }
        set y1 [expr {[lindex $ly $l0] - $db - $C(secgap) - $C(ringw)}]
        set y2 [expr {[lindex $ly $l1] + [lindex $lines $l1 2] + $dt + $C(secgap) + $C(ringw)}]
        set x1 [dict get $si x1]; set x2 [dict get $si x2]
        ring n $x1 $y1 $x2 $y2
        lappend rings [list section_$sec n $x1 $y1 $x2 $y2]
        set bx [expr {$x1 + $C(ringw)/2}]; set by [expr {[lindex $ly $l1] + 0.2}]
        paint mcon [expr {$bx-0.085}] [expr {$by-0.085}] [expr {$bx+0.085}] [expr {$by+0.085}]
    }
    # ---- digital bridges between facing stripes of one net (eng::bridges)
    foreach b $bridges {
        lassign $b li xa xb lo hi
        set y0 [lindex $ly $li]
        paint m1 $xa [expr {$y0+$lo}] $xb [expr {$y0+$hi}]
    }
    # ---- stubs, via1, tracks
    set segs {} ;# net -> list of {c y a b w}
    for {set c 0} {$c < $NC} {incr c} {
        set ty {}
        dict for {n yy} [lindex $tys $c] { dict set ty $n [expr {$yy + [lindex $chy $c]}] }
        set iv [dict get $chiv $c]
        dict for {net v} $iv {
            lassign $v a b w
            set y [dict get $ty $net]
            paint m2 $a [expr {$y-$w/2}] $b [expr {$y+$w/2}]
            dict lappend segs $net [list $c $y $a $b $w]
        }
        set lo [expr {[dict exists $lower $c] ? [dict get $lower $c] : {}}]
        set up [expr {[dict exists $upper $c] ? [dict get $upper $c] : {}}]
        set hs [expr {$C(stub)/2}]
        foreach s $lo {
            lassign $s net x li y0
            set y [dict get $ty $net]
            paint m1 [expr {$x-$hs}] [expr {[lindex $ly $li]+$y0}] [expr {$x+$hs}] [expr {$y+$hs+$C(vext)}]
            paint via1 [expr {$x-$hs}] [expr {$y-$hs}] [expr {$x+$hs}] [expr {$y+$hs}]
        }
        foreach s $up {
            lassign $s net x li y0
            set y [dict get $ty $net]
            paint m1 [expr {$x-$hs}] [expr {$y-$hs-$C(vext)}] [expr {$x+$hs}] [expr {[lindex $ly $li]+$y0}]
            # a via1 of the same net from below closer than the via spacing:
            # the bridge below joins them, one via is enough
            set near 0
            foreach l $lo { if {[lindex $l 0] eq $net && abs([lindex $l 1]-$x) > 0.001 && abs([lindex $l 1]-$x) < $C(stub)+0.17} { set near 1 } }
            if {!$near} { paint via1 [expr {$x-$hs}] [expr {$y-$hs}] [expr {$x+$hs}] [expr {$y+$hs}] }
        }
        # same net from both sides, close together: bridge the gap
        foreach l $lo {
            foreach u $up {
                if {[lindex $l 0] ne [lindex $u 0]} continue
                set dx [expr {abs([lindex $l 1]-[lindex $u 1])}]
                if {$dx > 0.001 && $dx < 0.5} {
                    set y [dict get $ty [lindex $l 0]]
                    paint m1 [expr {min([lindex $l 1],[lindex $u 1])-$hs}] [expr {$y-$hs-$C(vext)}] [expr {max([lindex $l 1],[lindex $u 1])+$hs}] [expr {$y+$hs+$C(vext)}]
                }
            }
        }
    }
    # ---- over-line tracks: met2 over the line, via1 onto the stripes
    set hs [expr {$C(stub)/2}]
    dict for {li ts} $over {
        set yl [lindex $ly $li]
        set ny {}
        foreach t $ts {
            lassign $t net y a b w
            set Y [expr {$yl + $y}]
            dict set ny $net $Y
            paint m2 $a [expr {$Y-$w/2}] $b [expr {$Y+$w/2}]
            dict lappend segs $net [list [expr {$li+1}] $Y $a $b $w]
        }
        foreach s [dict get $overst $li] {
            lassign $s net x sl y0 sk
            set Y [dict get $ny $net]
            if {$sk eq "tie"} {
                paint m1 [expr {$x-$hs}] [expr {$yl+$y0}] [expr {$x+$hs}] [expr {$Y+$hs+$C(vext)}]
            } else {
                paint m1 [expr {$x-$hs}] [expr {$Y-$hs-$C(vext)}] [expr {$x+$hs}] [expr {$Y+$hs+$C(vext)}]
            }
            paint via1 [expr {$x-$hs}] [expr {$Y-$hs}] [expr {$x+$hs}] [expr {$Y+$hs}]
        }
    }
    # ---- trunks (met3) with via2 on their net's tracks; pins
    set ymax $ytop
    foreach t $trunks {
        lassign $t net x w tlo thi
        set ys {}
        # segments: its own, and for a cluster trunk its net's spine track
        set sgl [expr {[dict exists $segs $net] ? [dict get $segs $net] : {}}]
        if {[dict exists $cbase $net]} {
            foreach sg [dict get $segs [dict get $cbase $net]] { if {[lindex $sg 0] == [dict get $cspine $net]} { lappend sgl $sg } }
        }
        foreach sg $sgl {
            lassign $sg c y a b tw
            if {$c < $tlo || $c > $thi} continue
            lappend ys $y
            set vw [expr {$w > 1.0 ? $w - 0.3 : 0.4}]
            set vh [expr {$tw > 0.5 ? $tw - 0.1 : 0.28}]
            paint via2 [expr {$x-$vw/2}] [expr {$y-$vh/2}] [expr {$x+$vw/2}] [expr {$y+$vh/2}]
        }
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.35}]
        set y2 [expr {$thi == $NC ? $ytop : [lindex $ys end] + 0.35}]
        paint m3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
        dict lappend tspan $net [list $x $w $y1 $y2]
        if {$thi == $NC && $net in $ports && ![info exists pinned($net)]} {
            set pinned($net) 1
            box values [u [expr {$x-$w/2}]] [u [expr {$ytop-$C(pinh)}]] [u [expr {$x+$w/2}]] [u $ytop]
            label $net c metal3
            port make [expr {[lsearch $ports $net]+1}]
            port use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
        }
    }
    # ---- labels (-labels)
    foreach net $::eng::labelnets { label_net $net $D $units $upper $lower $segs $trunks }
    # ---- MIM caps (row below the array, see plan)
    foreach cu $caps { lassign $cu name k cx cy; place $name $k $cx $cy }
    set cw $C(cw)
    foreach r $capr {
        switch [lindex $r 0] {
            trext {
                lassign $r - net tx tw yl
                set ys {}
                foreach s [dict get $tspan $net] { lassign $s sx sw sy1 sy2; if {abs($sx-$tx) < 1e-6} { lappend ys $sy1 } }
                set yb [expr {[llength $ys] ? [tcl::mathfunc::min {*}$ys] + 0.5 : 0.5}]
                paint m3 [expr {$tx-$tw/2}] [expr {$yl-0.3}] [expr {$tx+$tw/2}] $yb
                paint via3 [expr {$tx-0.2}] [expr {$yl-0.2}] [expr {$tx+0.2}] [expr {$yl+0.2}]
            }
            lane {
                lassign $r - net yl xa xb
                paint m4 [expr {$xa-0.3}] [expr {$yl-$cw/2}] [expr {$xb+0.3}] [expr {$yl+$cw/2}]
            }
            stub {
                lassign $r - net role x yl yct
                set h 0.3
                paint via3 [expr {$x-0.2}] [expr {$yl-0.2}] [expr {$x+0.2}] [expr {$yl+0.2}]
                if {$role eq "s"} {
                    # down into the met3 bottom plate
                    paint m3 [expr {$x-$h}] [expr {$yct-0.5}] [expr {$x+$h}] [expr {$yl+0.3}]
                } else {
                    # down to a via3 above the cap, met4 onto the top plate
                    # (unrelated met3 1.2 um from the bottom plate: capm.2b_a)
                    paint m3 [expr {$x-$h}] [expr {$yct+1.25}] [expr {$x+$h}] [expr {$yl+0.3}]
                    paint via3 [expr {$x-0.2}] [expr {$yct+1.35}] [expr {$x+0.2}] [expr {$yct+1.75}]
                    paint m4 [expr {$x-$h}] [expr {$yct-1.2}] [expr {$x+$h}] [expr {$yct+1.85}]
                }
            }
        }
    }
    # ---- faults
    if {[regexp {^open:(.+)$} $fault -> net]} {
        set cut 0
        # trunk: cut between its two lowest tracks (inside a line)
        foreach t $trunks {
            lassign $t tn x w tlo thi
            if {$tn ne $net} continue
            set ys {}
            foreach sg [dict get $segs $net] { if {[lindex $sg 0] >= $tlo && [lindex $sg 0] <= $thi} { lappend ys [lindex $sg 1] } }
            set ys [lsort -real $ys]
            if {[llength $ys] < 2} continue
            set ym [expr {([lindex $ys 0]+[lindex $ys 1])/2}]
            box values [u [expr {$x-$w/2-0.1}]] [u [expr {$ym-0.3}]] [u [expr {$x+$w/2+0.1}]] [u [expr {$ym+0.3}]]
            magic::erase m3
            set cut 1; break
        }
        if {!$cut} {
            # track: cut at the widest gap between its vias
            foreach sg [dict get $segs $net] {
                lassign $sg c y a b tw
                set xs {}
                foreach s [concat [expr {[dict exists $lower $c] ? [dict get $lower $c] : {}}] [expr {[dict exists $upper $c] ? [dict get $upper $c] : {}}]] {
                    if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] }
                }
                set xs [lsort -real $xs]
                if {[llength $xs] < 2} continue
                set gm 0; set gx 0
                for {set i 1} {$i < [llength $xs]} {incr i} {
                    set g [expr {[lindex $xs $i]-[lindex $xs $i-1]}]
                    if {$g > $gm} { set gm $g; set gx [expr {([lindex $xs $i]+[lindex $xs $i-1])/2}] }
                }
                if {$gm < 0.8} continue
                box values [u [expr {$gx-0.15}]] [u [expr {$y-$tw/2-0.05}]] [u [expr {$gx+0.15}]] [u [expr {$y+$tw/2+0.05}]]
                magic::erase m2
                set cut 1; break
            }
        }
        if {!$cut} { error "eng: open:$net: nothing to cut" }
    }
    if {[regexp {^short:([^,]+),(.+)$} $fault -> n1 n2] && [info exists tspan] && [dict exists $tspan $n1] && [dict exists $tspan $n2]} {
        # both nets have met3 trunks: via3 on each at a common height, joined
        # by met4 (met4 carries nothing else)
        set done 0
        foreach t1 [dict get $tspan $n1] {
            foreach t2 [dict get $tspan $n2] {
                if {$done} break
                lassign $t1 xa wa ya1 ya2; lassign $t2 xb wb yb1 yb2
                set lo [expr {max($ya1,$yb1)+0.5}]; set hi [expr {min($ya2,$yb2)-0.5}]
                if {$hi < $lo} continue
                set y [r2 [expr {($lo+$hi)/2}]]
                foreach x [list $xa $xb] { paint via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
                paint m4 [expr {min($xa,$xb)-0.4}] [expr {$y-0.4}] [expr {max($xa,$xb)+0.4}] [expr {$y+0.4}]
                set done 1
            }
        }
        if {$done} { set fault "" }
    }
    if {[regexp {^short:([^,]+),(.+)$} $fault -> n1 n2]} {
        # via2 + met3 pad + via3 on one track of each net (away from every
        # trunk), joined by an L of met4 (met4 carries nothing else)
        set pts {}
        foreach net [list $n1 $n2] {
            if {![dict exists $segs $net]} { error "eng: short: net $net has no track" }
            foreach sg [dict get $segs $net] {
                lassign $sg c y a b tw
                set ok 0
                for {set x [expr {$a+0.35}]} {$x <= $b-0.35} {set x [expr {$x+0.05}]} {
                    set ok 1
                    foreach t $trunks { lassign $t tn tx tw2 tlo thi; if {$c >= $tlo-1 && $c <= $thi+1 && abs($tx-$x) < $tw2/2+0.9} { set ok 0; break } }
                    if {$ok} break
                }
                if {$ok} { lappend pts [list $x $y]; break }
            }
        }
        if {[llength $pts] != 2} { error "eng: short: no free spot on the tracks of $n1 / $n2" }
        foreach pt $pts {
            lassign $pt x y
            paint via2 [expr {$x-0.2}] [expr {$y-0.14}] [expr {$x+0.2}] [expr {$y+0.14}]
            paint m3 [expr {$x-0.3}] [expr {$y-0.35}] [expr {$x+0.3}] [expr {$y+0.35}]
            paint via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        }
        lassign [lindex $pts 0] xa ya; lassign [lindex $pts 1] xb yb
        paint m4 [expr {$xa-0.4}] [expr {min($ya,$yb)-0.4}] [expr {$xa+0.4}] [expr {max($ya,$yb)+0.4}]
        paint m4 [expr {min($xa,$xb)-0.4}] [expr {$yb-0.4}] [expr {max($xa,$xb)+0.4}] [expr {$yb+0.4}]
    }
    if {$fault eq "spacing"} {
        # isolated met1 slab 0.10 um left of the first bulk-tie stub (rule 0.14)
        lassign [lindex $ties 0] net tx li y0
        set y [expr {[lindex $ly $li] + $y0}]
        paint m1 [expr {$tx-$C(stub)/2-0.10-0.4}] $y [expr {$tx-$C(stub)/2-0.10}] [expr {$y+1.0}]
    }
    # ---- done
    select top cell
    set bb [box values]
    puts "ENG cell $cell bbox [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}] x [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}] um; lines $L; units [llength $units]; trunks [llength $trunks]"
    set tsum {}; foreach t $trunks { dict lappend tsum [lindex $t 0] [lindex $t 2] }
    foreach n [concat $wide $::eng::strapnets] { if {[dict exists $tsum $n]} { puts "ENG trunks $n: [llength [dict get $tsum $n]] x [lindex [dict get $tsum $n] 0] um" } }
    set f [open [file join [pwd] $cell.rings] w]
    foreach r $rings { puts $f $r }
    close $f
}
