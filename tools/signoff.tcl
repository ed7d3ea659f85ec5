#!/usr/bin/env tclsh
# The sign-off report (issue 6): doc/signoff.md from the result files only (it runs nothing).
#   tclsh tools/signoff.tcl ?-results DIR? ?-out FILE?
# One line per specification row (spec/spec.tcl, rows of the brief first, then our own): the
# brief's figure, the paper's, our limit, the schematic and the extracted value at typ, slow and
# fast (the corners and views the row is held at; '.' where the row is not held), the worst margin
# and the verdict. A figure the row needs that no result file gives is MISSING and the row FAILs:
# nothing is ever left blank as a pass. Then DRC and LVS per block and for the whole tuner, and
# the areas. The report is written also when rows fail; exit 1 then (2 on malformed results).
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
source [file join $glancel::root spec spec.tcl]
set R $glancel::root
proc fatal {msg} { puts stderr "error: $msg"; exit 2 }
set resdir [file join $R build results]; set out [file join $R doc signoff.md]
if {[llength $argv] % 2} { fatal "usage: signoff.tcl ?-results DIR? ?-out FILE?" }
foreach {k v} $argv {
    switch -- $k { -results { set resdir [file normalize $v] } -out { set out [file normalize $v] } default { fatal "unknown option $k" } }
}
# the blocks whose layout is signed off (DRC, LVS, area), the tuner last
# (result measures <block>_drc_errors, <block>_lvs_match, <block>_bbox_um2 in build/results/layout/;
# tile: the tuner as a finished tile with fill, kit DRC with density: tile_drc_errors, from make tuner-drc)
set blocks {tar "TAR unit cell" rfcore "RF core" bias "bias core" steer "decoder and steering" tuner "whole tuner"
            tile "whole tuner, finished tile with fill, DRC with density"}

# ---- read every result file (same rules as tools/check.tcl)
set val [dict create]; set nfiles 0
foreach vdir [lsort [glob -nocomplain -type d [file join $resdir *]]] {
    set view [file tail $vdir]
    if {$view ni {sch pex layout}} { fatal "$vdir: unknown view folder '$view'" }
    foreach f [lsort [glob -nocomplain -type f [file join $vdir *.txt]]] {
        if {![regexp {^([A-Za-z0-9_-]+)\.([A-Za-z0-9_]+)\.txt$} [file tail $f] -> bench corner]} { fatal "$f: not <bench>.<corner>.txt" }
        if {[catch {corners::get $corner} e]} { fatal "$f: $e" }
        if {[catch {glancel::read_results $f} d]} { fatal $d }
        incr nfiles
        dict for {k x} $d {
            if {[catch {spec::measure_known $k} e]} { fatal "$f: $e" }
            if {[dict exists $val $view $corner $k]} { fatal "$f: '$k' at $view/$corner given twice" }
            dict set val $view $corner $k $x
        }
    }
}
proc holds {v op lim} {
    switch -- $op { >= { expr {$v >= $lim} } <= { expr {$v <= $lim} } > { expr {$v > $lim} } < { expr {$v < $lim} } == { expr {$v == $lim} } default { fatal "spec: op '$op'" } }
}
proc margin {v op lim} { expr {$op in {>= >} ? $v - $lim : ($op eq "==" ? -abs($v-$lim) : $lim - $v)} }
proc cell {s} { string map {| /} $s }
proc fmt {x} { format %.4g $x }

# ---- the specification rows
set npass 0; set nfail 0; set nmiss 0; set fails {}
set t "| row | brief | brief's figure | paper | our limit |"
foreach v {sch pex} { foreach c {typ slow fast} { append t " $v $c |" } }
append t " layout | worst margin | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
dict for {id r} [spec::all_rows] {
    set m [dict get $r measure]; set op [dict get $r op]; set lim [dict get $r limit]; set u [dict get $r unit]
    set ok 1; set worst ""; set cols {}; set miss 0
    foreach v {sch pex layout} {
        foreach c [expr {$v eq "layout" ? {typ} : {typ slow fast}}] {
            if {$v ni [dict get $r views] || $c ni [dict get $r corners]} { lappend cols "." ; continue }
            if {![dict exists $val $v $c $m]} { set ok 0; incr miss; lappend cols "MISSING"; continue }
            set x [dict get $val $v $c $m]
            set mg [margin $x $op $lim]
            if {$worst eq "" || $mg < $worst} { set worst $mg }
            if {[holds $x $op $lim]} { lappend cols [fmt $x] } else { set ok 0; lappend cols "**[fmt $x]**" }
        }
    }
    if {$ok} { incr npass; set vd PASS } else { incr nfail; set vd [expr {$miss ? "FAIL (MISSING $miss)" : "FAIL"}]; lappend fails $id }
    if {$miss} { incr nmiss }
    append t "| $id | [cell [dict get $r brief]] | [cell [dict get $r brief_fig]] | [cell [dict get $r paper_fig]] | $m $op $lim $u | [join $cols { | }] | [expr {$worst eq "" ? "-" : [fmt $worst]}] | **$vd** |\n"
}

# ---- DRC, LVS and area per block
set lt "| block | DRC errors (kit deck; no density, except the finished tile) | LVS (kit, sizes compared) | bounding box (um2) | verdict |\n|---|---|---|---|---|\n"
set lfail 0
foreach {b name} $blocks {
    set cells {}; set ok 1
    set need [list ${b}_drc_errors drc ${b}_lvs_match lvs ${b}_bbox_um2 bbox]
    if {$b eq "tile"} { set need [list ${b}_drc_errors drc] }
    foreach {k kind} $need {
        if {![dict exists $val layout typ $k]} { set ok 0; lappend cells MISSING; continue }
        set x [dict get $val layout typ $k]
        switch $kind {
            drc  { if {$x != 0} { set ok 0 }; lappend cells [expr {$x == 0 ? "0" : "**[fmt $x]**"}] }
            lvs  { if {$x != 1} { set ok 0 }; lappend cells [expr {$x == 1 ? "match" : "**no match**"}] }
            bbox { lappend cells [format %.0f $x] }
        }
    }
    if {$b eq "tile"} { lappend cells "(as tuner)" "(as tuner)" }
    if {!$ok} { incr lfail }
    append lt "| $name (`$b`) | [join $cells { | }] | **[expr {$ok ? "PASS" : "FAIL"}]** |\n"
}
set area [expr {[dict exists $val layout typ area_mm2] ? [format "%.5f mm2" [dict get $val layout typ area_mm2]] : "MISSING"}]
set alim [dict get [spec::row area] limit]

set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set rev [string trim [exec git -C $R rev-parse --short HEAD]]
set verdict [expr {$nfail || $lfail ? "NOT SIGNED OFF" : "SIGNED OFF"}]
set md "# Glancel sign-off report

Written by tools/signoff.tcl (make signoff) from the result files under build/results only; do not
edit by hand. Revision $rev, $when, $nfiles result files read.

**$verdict**: specification rows $npass pass, $nfail fail ($nmiss with missing figures); layout
blocks [expr {[llength $blocks]/2 - $lfail}] of [expr {[llength $blocks]/2}] clean.
[expr {[llength $fails] ? "Failing rows: [join $fails {, }].\n" : ""}]
Corners: typ = tt/typ models, 3.3 V, 27 C; slow = ss/wcs, 3.0 V, 125 C; fast = ff/bcs, 3.6 V, -40 C.
sch = the hand-written schematic netlists, pex = the extracted layout (klayout-pex 2.5D CC with the
line's ladder model). '.' = the row is not held at that view and corner; MISSING = it is, and no
result gives the figure (a FAIL); a value in bold misses its limit.

## Specification

$t
## DRC, LVS and area

$lt
Tuner area (bounding box, line included): $area (limit $alim mm2).
"
glancel::write_atomic $out $md
puts "signoff: [string map [list $R/ {}] $out]: $verdict; rows $npass pass, $nfail fail ($nmiss missing figures); layout $lfail block(s) not clean"
exit [expr {$nfail || $lfail ? 1 : 0}]
