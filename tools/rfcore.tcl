#!/usr/bin/env tclsh
# The RF core's characterisation at one corner (issue 3): cell admittances, line runs, the
# Gamma(M,P) table with its trim and termination codes, a direct-simulation check of the table,
# the cancellation over both grids, and the noise at node A.
#   tclsh tools/rfcore.tcl CORNER ?-view sch|pex? ?-cells FILE? ?-results DIR?
# -cells: a copy of cells/rfcore/rfcore.spice (planted faults); with -results DIR everything, the
# Gamma table too, goes to DIR (the committed views/gamma tables are written only without it).
# -view pex uses the extracted cells (build/pex/rfcore_cells_pex.spice, from make pex) on a ladder
# written without the per-node wiring estimate (the extraction carries the real wiring).
# Any failing step stops with its error; results go to build/results/<view>/.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} { glancel::die "usage: rfcore.tcl CORNER ?-view sch|pex? ?-cells FILE? ?-results DIR?" }
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set cellsfile ""; set resdir ""
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -cells { set cellsfile [file normalize $v] } -results { set resdir [file normalize $v] }
        default { glancel::die "unknown option $k" } }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view'" }
set R $glancel::root
set tcl [info nameofexecutable]
proc step {args} {
    set t [clock milliseconds]
    if {[catch {exec {*}$args 2>@1} out]} { regsub {\nchild process exited abnormally$} $out {} out; glancel::die $out }
    puts "$out  ([format %.0f [expr {([clock milliseconds]-$t)/1000.0}]] s)"
}
set gen [file join $R build gen]
if {$view eq "sch"} {
    set line [file join $gen line31.spice]
    step $tcl [file join $R tools gen_line.tcl] -o $line
    set cells [list [file join $R cells tar tar.spice] [expr {$cellsfile ne "" ? $cellsfile : [file join $R cells rfcore rfcore.spice]}]]
} else {
    set line [file join $gen line31_pex.spice]
    step $tcl [file join $R tools gen_line.tcl] -stub_ff 0 -stub_rf_ff 0 -stub_nt_ff 0 -o $line
    set pex0 [file join $R build pex rfcore_cells_pex.spice]
    if {![file exists $pex0]} { glancel::die "rfcore: no extracted netlist $pex0 (run make pex)" }
    # the extraction also writes the poly resistors' body capacitance, which the kit's resistor
    # models carry themselves: set the kit's post-layout switch (postsim=1) on every rhigh/rppd
    # instance so that it is counted once
    set pex [file join $R build pex rfcore_cells_pex.postsim.spice]
    glancel::postsim_copy $pex0 $pex rfcore
    set cells [list [file join $R cells tar tar.spice] $pex]
}
set dut {}
foreach f [concat $cells [list $line]] { lappend dut -dut $f }
set res {}; set tab {}
if {$resdir ne ""} {
    set res [list -results $resdir]
    set tab [list -table [file join $resdir $view gamma_table.$corner.tsv]]
}
set rb [list $tcl [file join $R tools run_bench.tcl]]
step {*}$rb rf_cell $corner -view $view {*}$res -dut [file join $R cells tar tar.spice]
step {*}$rb rf_nodes $corner -view $view {*}$res {*}[lrange $dut 0 end-2]
step {*}$rb rf_line $corner -view $view {*}$res {*}$dut
set out {}
if {$resdir ne ""} { set out [list -out [lindex $tab 1]] }
step $tcl [file join $R tools gamma.tcl] $corner -view $view {*}$res {*}$out
set g [glancel::read_results [file join [expr {$resdir ne "" ? $resdir : [file join $R build results]}] $view gamma.$corner.txt]]
set k [dict get $g trim_code]; set c [dict get $g term_code]
step {*}$rb rf_direct $corner -view $view {*}$res {*}$dut -param vtrim=[expr {$k*0.05}] -param ttc=$c
step $tcl [file join $R tools gamma_check.tcl] $corner -view $view {*}$res {*}$tab
step $tcl [file join $R tools cancel.tcl] $corner -view $view {*}$res {*}$tab
step {*}$rb rf_noise $corner -view $view {*}$res {*}$dut -param vtrim=[expr {$k*0.05}] -param ttc=$c
