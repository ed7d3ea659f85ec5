#!/usr/bin/env tclsh
# Hold the Gamma table (tools/gamma.tcl, bilinear method) against direct simulations.
#   tclsh tools/gamma_check.tcl CORNER ?-view sch|pex? ?-results DIR? ?-table FILE?
# Reads DIR/<view>/rf_direct.<corner>.dat (benches/rf_direct.spice run at the table's trim and
# termination codes) and the 60 GHz table; writes gamma_recon_err (largest |difference|) into
# DIR/<view>/gammacheck.<corner>.txt.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} { glancel::die "usage: gamma_check.tcl CORNER ?-view sch|pex? ?-results DIR? ?-table FILE?" }
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set resroot [file join $glancel::root build results]; set table ""
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -results { set resroot $v } -table { set table $v } default { glancel::die "unknown option $k" } }
}
if {$table eq ""} { set table [file join $glancel::root views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv] }
foreach f [list $table [file join $resroot $view rf_direct.$corner.dat]] {
    if {![file exists $f]} { glancel::die "gamma_check: missing $f" }
}
set fh [open $table]
while {[gets $fh l] >= 0} {
    if {[regexp {^(\d+)\t(\d+)\t(\S+)\t(\S+)$} $l -> m p re im]} { set G($m,$p) [list $re $im] }
}
close $fh
set fh [open [file join $resroot $view rf_direct.$corner.dat]]; set n 0; set worst 0
while {[gets $fh l] >= 0} {
    lassign $l tag p m f re im
    if {$tag ne "direct" || round($f) != 60} continue
    if {![info exists G($m,$p)]} { close $fh; glancel::die "gamma_check: (M,P) = ($m,$p) not in $table" }
    lassign $G($m,$p) tr ti
    set e [expr {hypot($re-$tr, $im-$ti)}]
    set worst [expr {max($worst,$e)}]; incr n
}
close $fh
if {$n == 0} { glancel::die "gamma_check: no 60 GHz direct points" }
glancel::write_atomic [file join $resroot $view gammacheck.$corner.txt] \
    "# Gamma table vs $n direct simulations at 60 GHz, corner $corner, view $view\ngamma_recon_err = [format %.6f $worst]\n"
puts [format "gamma_check %-5s %-3s %d points, largest |table - direct| = %.5f" $corner $view $n $worst]
