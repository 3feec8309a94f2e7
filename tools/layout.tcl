#!/usr/bin/env tclsh
# OPCRAB layout flow for one cell.
#
#   tclsh tools/layout.tcl CELL ?-gen FILE? ?-spice FILE? ?-fault F?
#                          ?-steps gen,drc,klayout,lvs,rings,pex? ?-out DIR?
#
# gen     Magic runs the cell's generator (default cells/CELL/CELL.tcl), writes
#         DIR/CELL.mag (+ device cells), .gds, .lef; Magic DRC drc(full) in the
#         same run: `drc list count total` must be 0
# klayout kit deck sky130A_mr.drc, feol+beol+offgrid: 0 items
# lvs     extraction in a separate Magic run, netgen against the schematic:
#         "Circuits match uniquely." and no "Property errors"; and a finger
#         check: the extracted single-finger devices of each model/L/W equal
#         sum(m*nf) of the schematic (netgen does not compare nf) plus the
#         dummies (devices with all terminals on one net)
# rings   tools/check_guardrings.tcl
# pex     R+C extraction (separate Magic run, `ext2spice merge none`) to
#         DIR/CELL_pex.spice; parallel fingers with identical nodes are then
#         merged into one device with M by tools/lay/pexmerge.tcl, which keeps
#         every node's junction area (checked: pex_area_ok; 3x faster benches
#         on the pump: 486 -> 94 devices); its subckt must carry the
#         schematic's name and pin order
# DIR defaults to build/layout/CELL (build/layout/CELL+FAULT with -fault).
# Results: build/results/layout_cells/CELL[+FAULT].res ("key value"); for
# the top cell opcrab also build/results/layout/layout.res (area_mm2).
# Exit 0 when every step run passed, 1 otherwise, 2 on bad input.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools lay netlist.tcl]
source [file join $root tools lay config.tcl]
source [file join $root tools lay pexmerge.tcl]
proc die {m} { puts stderr "layout: $m"; exit 2 }
if {![llength $argv]} { die "usage: layout.tcl CELL ?options?" }
set cell [lindex $argv 0]
array set o [list -gen "" -spice "" -fault "" -steps gen,drc,klayout,lvs,rings,pex -out "" -rthresh 0 -cthresh 0]
foreach {k v} [lrange $argv 1 end] { if {![info exists o($k)]} { die "unknown option $k" }; set o($k) $v }
# a run on another schematic, generator or output dir is not the block of record
set custom [expr {$o(-gen) ne "" || $o(-spice) ne "" || $o(-out) ne ""}]
if {$o(-gen) eq ""} { set o(-gen) [file join $root cells $cell $cell.tcl] }
if {$o(-spice) eq ""} { set o(-spice) [file join $root cells $cell $cell.spice] }
foreach f [list $o(-gen) $o(-spice)] { if {![file exists $f]} { die "missing $f" } }
set o(-gen) [file normalize $o(-gen)]; set o(-spice) [file normalize $o(-spice)]
set tag [expr {$o(-fault) eq "" ? $cell : "$cell+[string map {: _ , _} $o(-fault)]"}]
if {$o(-out) eq ""} { set o(-out) [file join $root build layout $tag] }
set out [file normalize $o(-out)]
set steps [split $o(-steps) ,]
# A cell built from other cells (the top opcrab instantiates pfd, shoji, cp,
# bias): its schematic for the generator, LVS and the checks is the
# concatenation of the cells' own netlists (cells/X/X.spice), written to
# DIR/CELL_sch.spice.  Nothing is black-boxed: a subcircuit that is neither a
# kit device nor found is an error.
proc combine {spice cell out} {
    global root
    set done {}; set order {}
    proc need {file top} {
        upvar done done order order
        global root
        if {[dict exists $done $file]} return
        dict set done $file 1
        set subs [nl::read $file]
        foreach s [dict keys $subs] {
            if {$s eq "_params"} continue
            foreach e [dict get $subs $s elems] {
                set m [dict get $e model]
                if {[string match sky130_fd_pr__* $m] || [dict exists $subs $m]} continue
                set f [file join $root cells $m $m.spice]
                if {![file exists $f]} { error "subcircuit $m (in $s) is neither a kit device nor a cell ($f)" }
                need $f $m
            }
        }
        lappend order $file
    }
    need $spice $cell
    if {[llength $order] == 1} { return $spice }
    set txt "* $cell: combined schematic (tools/layout.tcl) of\n"
    foreach f $order { append txt "*   [file tail $f]\n" }
    foreach f $order { set h [open $f]; append txt "\n" [read $h]; close $h }
    file mkdir $out
    set fn [file join $out ${cell}_sch.spice]
    set h [open $fn w]; puts -nonewline $h $txt; close $h
    return $fn
}
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT not set" }
set pdk $env(PDK_ROOT)/sky130A
set rc $pdk/libs.tech/magic/sky130A.magicrc
set resdir [file join $root build results layout_cells]
file mkdir $resdir

set ::res {}; set ::ok 1
proc result {k v} { dict set ::res $k $v; puts [format "  %-14s %s" $k $v] }
proc fail {why} { set ::ok 0; puts "  FAIL: $why" }
proc magic_run {name script} {
    global out rc
    set f [open [file join $out $name.tcl] w]
    puts $f "if {\[catch {\n$script\n} e\]} { puts \"MAGICERR \$::errorInfo\" }\nquit -noprompt"
    close $f
    set t0 [clock milliseconds]
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $out $name.tcl] << "" 2>@1} log
    set f [open [file join $out $name.log] w]; puts $f $log; close $f
    if {[regexp {MAGICERR (.*)} $log -> e]} { puts "  magic $name error: [string range $e 0 600]" }
    return $log
}
puts "layout $tag  ($out)"
if {"gen" in $steps} { file delete -force $out }
file mkdir $out
if {[catch {combine $o(-spice) $cell $out} sp]} { die $sp }
set o(-spice) $sp
set T0 [clock seconds]
if {"gen" in $steps} {
    file mkdir $out
    set ::env(LAY_ROOT) $root; set ::env(LAY_OUT) $out; set ::env(LAY_FAULT) $o(-fault)
    set ::env(LAY_SPICE) $o(-spice)
    set drc [expr {"drc" in $steps}]
    set log [magic_run gen [subst -nocommands {
        cd $out
        source $o(-gen)
        load $cell
        catch {cellname delete (UNNAMED)}
        writeall force
        gds write $cell.gds
        lef write $cell.lef
        select top cell
        set bb [box values]
        puts "AREA_UM2 [expr {([lindex \$bb 2]-[lindex \$bb 0])*([lindex \$bb 3]-[lindex \$bb 1])/40000.0}]"
        if {$drc} {
            drc style drc(full)
            drc on
            select top cell
            drc check
            drc catchup
            puts "DRCCOUNT [drc list count total]"
            puts "DRCWHY [drc listall why]"
        }
    }]]
    if {![file exists $out/$cell.gds]} { fail "generator produced no GDS"; exit 1 }
    regexp {AREA_UM2 (\S+)} $log -> area
    result area_um2 $area
    if {$drc} {
        if {![regexp {DRCCOUNT (\d+)} $log -> n]} { set n -1 }
        result drc_magic $n
        if {$n != 0} { fail "Magic DRC $n: [string range [regexp -inline {DRCWHY [^\n]*} $log] 0 400]" }
    }
}
if {"klayout" in $steps} {
    set rep $out/${cell}_klayout.xml
    file delete -force $rep
    catch {exec klayout -b -r $pdk/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$out/$cell.gds \
        -rd top_cell=$cell -rd report=$rep -rd feol=true -rd beol=true -rd offgrid=true -rd thr=2 2>@1} klog
    if {![file exists $rep]} { fail "klayout gave no report: [string range $klog end-400 end]"; set n -1 } else {
        set f [open $rep]; set x [read $f]; close $f
        set n [regexp -all {<item>} $x]
        if {$n} {
            set cats [lsort -unique [regexp -all -inline {<category>[^<]*</category>} $x]]
            puts "  klayout categories: [string range $cats 0 400]"
        }
    }
    result drc_klayout $n
    if {$n != 0} { fail "KLayout DRC $n items" }
}
if {"lvs" in $steps} {
    magic_run ext [subst -nocommands {
        cd $out
        load $cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o ${cell}_lvs.spice
    }]
    set lay $out/${cell}_lvs.spice
    if {![file exists $lay]} { fail "no extracted netlist"; result lvs_match 0 } else {
        set rpt $out/${cell}_lvs.txt
        catch {exec netgen -batch lvs "$lay $cell" "$o(-spice) $cell" $pdk/libs.tech/netgen/sky130A_setup.tcl $rpt -json 2>@1} nlog
        set f [open [file join $out netgen.log] w]; puts $f $nlog; close $f
        set txt ""; catch { set f [open $rpt]; set txt [read $f]; close $f }
        set m [regexp {Final result: Circuits match uniquely\.} $txt]
        set pe [regexp {Property errors were found} $txt]
        result lvs_match $m
        result lvs_property_errors $pe
        if {!$m} { fail "LVS: circuits do not match uniquely (see $rpt)" }
        if {$pe} { fail "LVS: property errors (see $rpt)" }
        # finger check
        set want {}
        foreach d [nl::flatten [nl::read $o(-spice)] $cell] {
            lassign [nl::units $d $lay::wfold] nu uw
            dict incr want "[dict get $d model] [format %.3f [dict get $d l]] [format %.3f $uw]" $nu
        }
        set have {}; set dummies 0
        set f [open $lay]; set lt [read $f]; close $f
        regsub -all {\n\+} $lt " " lt
        foreach l [split [string tolower $lt] \n] {
            # poly resistors: count per model and L (width fixed by the model)
            if {[regexp {^x\S*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_x?high_po_(\d)p(\d+))\s+(.*)$} $l -> mdl wi wf pr]} {
                regexp {(?:^|\s)l=(\S+)} $pr -> ll
                dict incr have "$mdl [format %.3f $ll] [format %.3f $wi.$wf]"
                continue
            }
            # MIM capacitors: count per model, L and W
            if {[regexp {^x\S*\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_\d)\s+(.*)$} $l -> mdl pr]} {
                regexp {(?:^|\s)l=(\S+)} $pr -> ll; regexp {(?:^|\s)w=(\S+)} $pr -> w
                dict incr have "$mdl [format %.3f $ll] [format %.3f $w]"
                continue
            }
            # fixed bipolar devices: count per model
            if {[regexp {^x\S*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__pnp_\S+)} $l -> mdl]} {
                dict incr have "$mdl 0.000 0.000"
                continue
            }
            if {![regexp {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $l -> d g s b mdl pr]} continue
            regexp {(?:^|\s)w=(\S+)} $pr -> w; regexp {(?:^|\s)l=(\S+)} $pr -> ll
            if {$d eq $g && $g eq $s && $s eq $b} { incr dummies; continue }
            dict incr have "$mdl [format %.3f $ll] [format %.3f $w]"
        }
        set fo 1
        foreach k [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
            set a [expr {[dict exists $want $k] ? [dict get $want $k] : 0}]
            set b [expr {[dict exists $have $k] ? [dict get $have $k] : 0}]
            if {$a != $b} { set fo 0; puts "  fingers $k: schematic $a, layout $b" }
        }
        result fingers_ok $fo
        result dummies $dummies
        if {!$fo} { fail "finger counts differ" }
    }
}
if {"rings" in $steps} {
    catch {exec tclsh [file join $root tools check_guardrings.tcl] $cell -dir $out -spice $o(-spice) 2>@1} glog
    puts [string trimright $glog]
    set g [regexp {^GUARDRINGS PASS} [lindex [split [string trim $glog] \n] end]]
    result rings_ok $g
    if {!$g} { fail "guard-ring check" }
}
if {"pex" in $steps} {
    magic_run pex [subst -nocommands {
        cd $out
        load $cell
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice merge none
        ext2spice cthresh $o(-cthresh) rthresh $o(-rthresh)
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice extresist on
        ext2spice -o ${cell}_pex.spice
    }]
    set px $out/${cell}_pex.spice
    if {![file exists $px]} { fail "no PEX netlist"; result pex_ok 0 } else {
        set f [open $px]; set t [read $f]; close $f
        regsub -all {\n\+} $t " " t
        # parallel fingers merged here, keeping each node's junction area
        # (tools/lay/pexmerge.tcl); the check below can fail
        set n0 [regexp -all -line {^[xX]\S*\s} $t]
        set t0 $t
        set t [pexmerge $t]
        set bad [pexarea_diff $t0 $t]
        foreach {n v w} $bad { puts "  pex merge: node $n junction area $v -> $w" }
        set aok [expr {![llength $bad]}]
        result pex_area_ok $aok
        result pex_devices_unmerged $n0
        if {!$aok} { fail "PEX finger merge changed junction areas" }
        set f [open $px w]; puts -nonewline $f $t; close $f
        # Floating conductors (the dummy poly stripes) appear only in
        # capacitors: nodes without any DC path make ngspice's DC solution
        # ill-defined (seen: cp_mismatch off by several % with them, exact
        # without).  Each gets a 1 Tohm leak to vss; its capacitances stay.
        set dcn {}; set capn {}
        foreach l [split $t \n] {
            if {[regexp {^\.subckt\s+\S+\s+(.*)$} $l -> ps]} { foreach p $ps { dict set dcn $p 1 } }
            if {[regexp {^[RrXx]\S*\s+(.*)$} $l -> rest]} { foreach n [lrange $rest 0 end] { if {[string first = $n] >= 0} break; dict set dcn $n 1 } }
            if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)} $l -> a b]} { dict set capn $a 1; dict set capn $b 1 }
        }
        set fl {}
        foreach n [dict keys $capn] { if {![dict exists $dcn $n]} { lappend fl $n } }
        set sch [dict get [nl::read $o(-spice)] $cell ports]
        set gnd [expr {"vss" in $sch ? "vss" : [lindex $sch end]}]
        if {[llength $fl]} {
            set i 0; set add ""
            foreach n $fl { append add "Rfloat[incr i] $n $gnd 1e12\n" }
            regsub -nocase -line {^\.ends} $t "${add}.ends" t
            set f [open $px w]; puts -nonewline $f $t; close $f
        }
        result pex_floating [llength $fl]
        set sch [dict get [nl::read $o(-spice)] $cell ports]
        set okp [regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t -> nm pins]
        set pins [string tolower [string trim $pins]]
        set pok [expr {$okp && [string tolower $nm] eq $cell && $pins eq $sch}]
        if {!$pok} { fail "PEX subckt header '$nm $pins' differs from schematic '$cell $sch'" }
        result pex_pins_ok $pok
        result pex_caps [regexp -all -line {^[cC]\S*\s} $t]
        result pex_res [regexp -all -line {^[rR](?!float)\S*\s} $t]
        result pex_devices [regexp -all -line {^[xX]\S*\s} $t]
    }
}
result runtime_s [expr {[clock seconds]-$T0}]
result pass $::ok
# the whole block (top cell opcrab, no fault, default inputs): layout.res
# for the spec checker (row area: key area_mm2) with the sign-off counts
if {$cell eq "opcrab" && $o(-fault) eq "" && !$custom && [dict exists $::res area_um2]} {
    file mkdir [file join $root build results layout]
    set f [open [file join $root build results layout layout.res] w]
    puts $f "area_mm2 [format %.6f [expr {[dict get $::res area_um2]/1e6}]]"
    foreach k {drc_magic drc_klayout lvs_match lvs_property_errors fingers_ok rings_ok pex_pins_ok pass} {
        if {[dict exists $::res $k]} { puts $f "$k [dict get $::res $k]" }
    }
    close $f
}
set f [open [file join $resdir $tag.res] w]
dict for {k v} $::res { if {[string is double -strict $v]} { puts $f "$k $v" } }
close $f
puts "layout $tag: [expr {$::ok ? "PASS" : "FAIL"}]"
exit [expr {$::ok ? 0 : 1}]
