#!/usr/bin/env tclsh
# Hold measured results against the specification table (spec/spec.tcl).
#   tclsh tools/check.tcl ?-results DIR? ?-rows a,b? ?-views sch,pex? ?-corners typ,slow,fast? ?-md FILE?
# -md FILE also writes the table as Markdown (one line per row: the brief's figure, our limit, the
# value per view and corner, the worst margin, the verdict): doc/signoff.md and the datasheet use it.
# Results: DIR/<view>/<bench>.<corner>.txt, lines 'name = value' (tools/run_bench.tcl writes them).
# Per row and view: brief figure, our limit, the value at every corner, the worst margin, PASS or
# FAIL. A missing figure is a FAIL. A malformed result line, an unknown corner or an unknown
# measure name stops the checker with one error line (exit 2). Exit 1 when any row fails.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
source [file join $glancel::root spec spec.tcl]

proc fatal {msg} { puts stderr "error: $msg"; exit 2 }
set resdir [file join $glancel::root build results]
set selrows {}; set selviews {}; set selcorners {}; set mdfile ""
if {[llength $argv] % 2} { fatal "usage: check.tcl ?-results DIR? ?-rows a,b? ?-views v,w? ?-corners c,d? ?-md FILE?" }
foreach {k v} $argv {
    switch -- $k {
        -results { set resdir $v }
        -rows    { set selrows [split $v ,] }
        -views   { set selviews [split $v ,] }
        -corners { set selcorners [split $v ,] }
        -md      { set mdfile $v }
        default  { fatal "unknown option $k" }
    }
}
set rows [spec::all_rows]
foreach r $selrows { if {![dict exists $rows $r]} { fatal "unknown spec row '$r' (known: [dict keys $rows])" } }
foreach c $selcorners { if {[catch {corners::get $c} e]} { fatal $e } }
foreach v $selviews { if {$v ni {sch pex layout}} { fatal "unknown view '$v' (sch, pex or layout)" } }

# ---- read every result file
set val [dict create]
foreach vdir [glob -nocomplain -type d [file join $resdir *]] {
    set view [file tail $vdir]
    if {$view ni {sch pex layout}} { fatal "$vdir: unknown view folder '$view' (sch, pex or layout)" }
    foreach f [lsort [glob -nocomplain -type f [file join $vdir *]]] {
        if {![string match *.txt $f]} continue
        if {![regexp {^([A-Za-z0-9_-]+)\.([A-Za-z0-9_]+)\.txt$} [file tail $f] -> bench corner]} {
            fatal "$f: result file name is not <bench>.<corner>.txt"
        }
        if {[catch {corners::get $corner} e]} { fatal "$f: $e" }
        if {[catch {glancel::read_results $f} d]} { fatal $d }
        dict for {k x} $d {
            if {[catch {spec::measure_known $k} e]} { fatal "$f: $e" }
            if {[dict exists $val $view $corner $k]} {
                fatal "$f: measure '$k' at $view/$corner is also given by [dict get $val $view $corner $k from]"
            }
            dict set val $view $corner $k [dict create v $x from [file tail $f]]
        }
    }
}

proc holds {v op lim} {
    switch -- $op {
        >= { expr {$v >= $lim} }  <= { expr {$v <= $lim} }
        >  { expr {$v >  $lim} }  <  { expr {$v <  $lim} }
        == { expr {$v == $lim} }
        default { fatal "spec: unknown op '$op'" }
    }
}
proc margin {v op lim} { expr {$op in {>= >} ? $v - $lim : ($op eq "==" ? -abs($v-$lim) : $lim - $v)} }

set npass 0; set nfail 0
set md "| row | brief | brief's figure | paper | our limit | view | typ | slow | fast | worst margin | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
puts [format "%-11s %-24s %-15s %-6s %-44s %-9s %s" row brief limit view "measured per corner" margin verdict]
dict for {id r} $rows {
    if {[llength $selrows] && $id ni $selrows} continue
    set views [dict get $r views]
    if {[llength $selviews]} { set views [lmap v $views { expr {$v in $selviews ? $v : [continue]} }] }
    set corners [dict get $r corners]
    if {[llength $selcorners]} { set corners [lmap c $corners { expr {$c in $selcorners ? $c : [continue]} }] }
    if {![llength $views] || ![llength $corners]} continue
    set m [dict get $r measure]; set op [dict get $r op]; set lim [dict get $r limit]; set u [dict get $r unit]
    foreach view $views {
        set ok 1; set worst ""; set cells {}; set mdc [dict create]
        foreach c $corners {
            if {[dict exists $val $view $c $m]} {
                set x [dict get $val $view $c $m v]
                dict set mdc $c [format %.4g $x]
                set mg [margin $x $op $lim]
                if {$worst eq "" || $mg < $worst} { set worst $mg }
                if {![holds $x $op $lim]} { set ok 0 }
                lappend cells "$c [format %.4g $x]"
            } else {
                set ok 0; lappend cells "$c MISSING"; dict set mdc $c MISSING
            }
        }
        set verdict [expr {$ok ? "PASS" : "FAIL"}]
        if {$ok} { incr npass } else { incr nfail }
        puts [format "%-11s %-24s %-15s %-6s %-44s %-9s %s" $id [dict get $r brief_fig] "$op $lim $u" $view \
                  [join $cells ", "] [expr {$worst eq "" ? "-" : [format %.4g $worst]}] $verdict]
        set mcol {}
        foreach c {typ slow fast} { lappend mcol [expr {[dict exists $mdc $c] ? [dict get $mdc $c] : "-"}] }
        append md "| $id | [string map {| /} [dict get $r brief]] | [dict get $r brief_fig] | [string map {| /} [dict get $r paper_fig]] | $m $op $lim $u | $view | [join $mcol { | }] | [expr {$worst eq "" ? "-" : [format %.4g $worst]}] | **$verdict** |\n"
    }
}
puts "check: $npass pass, $nfail fail"
if {$mdfile ne ""} { glancel::write_atomic $mdfile "$md\n$npass pass, $nfail fail\n" }
exit [expr {$nfail ? 1 : 0}]
