#!/usr/bin/env tclsh
# Glancel layout tests (issue 3): the real layouts pass the kit's DRC and LVS, and planted
# faults on copies (build/faults/layout/, never the sources) are caught by the check named in
# the test's name. Prints only 'PASS <name>' or 'FAIL <name>: <why>'; exits 1 on any FAIL.
#   tclsh tests/layout.tcl
# Needs magic, the kit's python with klayout ($KPY or $PYTHON_EXE) and $PDK_ROOT/ihp-sg13g2.
source [file join [file dirname [info script]] .. tools layout flowlib.tcl]
source [file join [file dirname [info script]] faultlib.tcl]

set root $glancel::root
set F [file join $root build faults layout]
set fails 0

proc pass {name} { puts "PASS $name" }
proc fail {name why} { global fails; incr fails; puts "FAIL $name: [string map {\n { }} $why]" }

# Run a check body; an error inside is a FAIL with the error's text.
proc check {name body} {
    if {[catch {uplevel 1 $body} e]} { fail $name $e }
}

file delete -force $F
file mkdir $F

# ---- build the real layouts (into the faults folder: the tests own their copies)
if {[catch {
    layflow::gen_pcells [file join $F pcells.gds]
    layflow::build $F [file join $F pcells.gds]
    set tar [file join $F tar_unit.gds]
    set rf [file join $F rfcore_cells.gds]
    set rfx [file join $F rfcore_cells_pex.gds]
    # the LVS netlists, generated from the schematics as the flow does
    layflow::lvs_netlists $F
} e]} {
    fail layout_build $e
    exit 1
}
set tarnet [file join $F tar_unit.lvs.cir]
set rfnet [file join $F rfcore_cells.lvs.cir]

# ---- (a) the real layouts
foreach {name gds top} [list tar_drc_clean $tar tar_unit rfcore_drc_clean $rf rfcore_cells \
                            rfcore_pex_variant_drc_clean $rfx rfcore_cells] {
    check $name {
        lassign [layflow::drc $gds $top [file join $F drc_$name]] n cats
        if {$n == 0} { pass $name } else { fail $name "$n DRC errors: $cats" }
    }
}
foreach {name gds top net} [list tar_lvs_match $tar tar_unit $tarnet rfcore_lvs_match $rf rfcore_cells $rfnet] {
    check $name {
        lassign [layflow::lvs $gds $top $net [file join $F lvs_$name]] ok why
        if {$ok} { pass $name } else { fail $name "LVS mismatch: $why" }
    }
}

set ls [design::get ls_um]
# unit 1's vtrim wire (tarlay::vtrim_x of cells/tar/layout.tcl): where the trim bus starts
set fh [open [file join $root cells tar layout.tcl]]; set t [read $fh]; close $fh
if {![regexp -line {^\s*variable vtrim_x\s+(\S+)} $t -> tarlay_vtrim_x]} {
    fail layout_geometry "cells/tar/layout.tcl: no vtrim_x"; exit 1
}

# ---- (b) a TopMetal2 shape 1.5 um beside the line (rule TM2.b: 2.0 um) -> DRC
set name fault_tm2_spacing_caught_by_drc
check $name {
    set g [file join $F $name.gds]
    # 10 um long, 2.4 um wide, its lower edge 1.5 um above the line's upper edge (y = 2.4)
    layflow::gds_edit $rf $g add:rfcore_cells:134/0:100,3.9,110,6.3
    lassign [layflow::drc $g rfcore_cells [file join $F drc_$name]] n cats
    set c [dict exists $cats TM2.b]
    puts [faults::line tm2_spacing $c "kit DRC" "TM2.b [expr {$c ? [dict get $cats TM2.b] : 0}], $n in all (design 0)" "rfcore: TopMetal2 bar 1.5 um beside the line (rule 2.0 um)"]
    if {$c} { pass $name } else { fail $name "DRC did not report TM2.b (found $n: $cats)" }
}

# ---- (c) short: a Via1 where a base's Metal2 (b<K>, the first to cross the trim bus, which
#      starts at unit 1's vtrim wire) crosses the trim bus (Metal1) -> LVS
set name fault_short_base_vtrim_caught_by_lvs
check $name {
    set g [file join $F $name.gds]
    set k 1
    while {($k-1)*$ls < $tarlay_vtrim_x + 1.0} { incr k }
    set x [expr {($k-1)*$ls}]
    layflow::gds_edit $rf $g add:rfcore_cells:19/0:[expr {$x-0.095}],-12.695,[expr {$x+0.095}],-12.505
    lassign [layflow::lvs $g rfcore_cells $rfnet [file join $F lvs_$name]] ok why
    puts [faults::line lvs_short [expr {!$ok}] "kit LVS" "match $ok (design 1): [string range [string trim $why] 0 120]" "rfcore: via1 shorting b$k to the trim bus"]
    if {!$ok} { pass $name } else { fail $name "LVS matched a layout with b$k shorted to vtrim" }
}

# ---- (d) open: unit 5's TopMetal2 stub cut between its pad and the line -> LVS
set name fault_open_stub_n5_caught_by_lvs
check $name {
    set g [file join $F $name.gds]
    set x [expr {4*$ls}]
    layflow::gds_edit $rf $g cut:rfcore_cells:134/0:[expr {$x-1.5}],-0.9,[expr {$x+1.5}],-0.1
    lassign [layflow::lvs $g rfcore_cells $rfnet [file join $F lvs_$name]] ok why
    puts [faults::line lvs_open [expr {!$ok}] "kit LVS" "match $ok (design 1): [string range [string trim $why] 0 120]" "rfcore: unit 5's TopMetal2 stub cut"]
    if {!$ok} { pass $name } else { fail $name "LVS matched a layout with unit 5's stub cut" }
}

# ---- (e) mis-sized devices in tar_unit -> LVS must pair the device and flag its parameters
#      (lvsdb status W on the device; the nets around it then show as unresolved)
set name fault_hbt_nx1_caught_by_lvs_device_params
check $name {
    set p [layflow::gen_pcells [file join $F pcells_nx1.gds] {tar_q1=npn13G2:Nx=1}]
    set g [file join $F $name.gds]
    layflow::gds_edit $tar $g swap:tar_q1:$p:tar_q1
    lassign [layflow::lvs $g tar_unit $tarnet [file join $F lvs_$name]] ok why
    puts [faults::line lvs_missized [expr {!$ok && [string match "*devices with differing parameters*" $why]}] "kit LVS (device parameters)" \
        "match $ok (design 1): [string range [string trim $why] 0 120]" "tar_unit: the HBT drawn with Nx = 1 (schematic Nx = 2)"]
    if {$ok} {
        fail $name "LVS matched an Nx=1 HBT"
    } elseif {![string match "*devices with differing parameters*" $why]} {
        fail $name "LVS mismatch, but not on device parameters: $why"
    } else { pass $name }
}
set name fault_rb1_length_caught_by_lvs_device_params
check $name {
    # RB1 4 um -> 4.5 um; its far terminal moves 0.5 um, so Metal1 is added to keep the
    # connection: the only difference left is the length
    set p [layflow::gen_pcells [file join $F pcells_rb1.gds] {tar_rb1=rhigh:w=0.5u,l=4.5u}]
    set g [file join $F $name.gds]
    layflow::gds_edit $tar $g swap:tar_rb1:$p:tar_rb1 add:tar_unit:8/0:4.43,-4.38,5.19,-3.92
    lassign [layflow::lvs $g tar_unit $tarnet [file join $F lvs_$name]] ok why
    if {$ok} {
        fail $name "LVS matched RB1 with l = 4.5 um"
    } elseif {![string match "*devices with differing parameters*" $why]} {
        fail $name "LVS mismatch, but not on device parameters: $why"
    } else { pass $name }
}

set name fault_mim_size_caught_by_lvs_device_params
check $name {
    # the match capacitor XCM 3.7 -> 3.9 um square (same origin: its plates still meet the
    # TopVia2 and the ground tab): the only difference left is its size
    set p [layflow::gen_pcells [file join $F pcells_cm.gds] {rfcore_cm=cmim:w=3.9u,l=3.9u}]
    set g [file join $F $name.gds]
    layflow::gds_edit $rf $g swap:rfcore_cm:$p:rfcore_cm
    lassign [layflow::lvs $g rfcore_cells $rfnet [file join $F lvs_$name]] ok why
    if {$ok} {
        fail $name "LVS matched a 3.9 um MIM"
    } elseif {![string match "*devices with differing parameters*" $why]} {
        fail $name "LVS mismatch, but not on device parameters: $why"
    } else { pass $name }
}

exit [expr {$fails > 0}]
