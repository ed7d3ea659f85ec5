#!/usr/bin/env tclsh
# The RF core's characterisation at one corner (issue 3): cell admittances, line runs, the
# Gamma(M,P) table with its trim and termination codes, a direct-simulation check of the table,
# the cancellation over both grids, and the noise at node A.
#   tclsh tools/rfcore.tcl CORNER ?-view sch|pex? ?-cells FILE? ?-results DIR? ?-ci 0|1? ?-table FILE? ?-calib table|term?
# -cells: a copy of cells/rfcore/rfcore.spice (planted faults); with -results DIR everything, the
# Gamma table too, goes to DIR (the committed views/gamma tables are written only without it).
# -view pex uses the extracted cells (build/pex/rfcore_cells_pex.spice, from make pex) on a ladder
# written without the per-node wiring estimate (the extraction carries the real wiring).
# Any failing step stops with its error; results go to build/results/<view>/.
#
# -ci 1: the short form make test runs (the full form, the default, is make rfcore / make signoff).
# It takes the calibration (trim code K, termination code C) from the committed table's header
# (views/gamma/<corner>.tsv or pex_<corner>.tsv, or -table FILE), runs the line bench at trim K
# only and at 59..61 GHz only (a short form of benches/rf_line.spice written into build/, 131
# runs instead of 2096 at 8 frequencies), builds the 60 GHz table with tools/gamma.tcl -force {K C}
# -perfreq 0 into build/gamma/<view>/ci_<corner>.tsv (DIR/<view>/gamma_table.<corner>.tsv with
# -results; never into views/), and compares it number by number with the committed table
# (tools/gamma_cmp.tcl, 1e-5 in re and im). The other benches, the direct check, the
# cancellation over both grids at 60 GHz and the noise run as in the full form at (K, C); the
# 57..64 GHz sweep and the calibration search are left to the full form. A table that differs
# is reported after every step has run and the exit code is 3; any other failure exits 1.
# -calib term (with -ci 1): the termination code is picked at trim K as the calibration would
# (gamma.tcl -trim K) instead of taken from the header (tests/fault_rfcore.tcl: a fault in the
# line moves the termination match, which the radar's calibration would follow).
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} { glancel::die "usage: rfcore.tcl CORNER ?-view sch|pex? ?-cells FILE? ?-results DIR? ?-ci 0|1? ?-table FILE? ?-calib table|term?" }
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set cellsfile ""; set resdir ""; set ci 0; set reftab ""; set calib table
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -cells { set cellsfile [file normalize $v] } -results { set resdir [file normalize $v] }
        -ci { set ci $v } -table { set reftab [file normalize $v] } -calib { set calib $v }
        default { glancel::die "unknown option $k" } }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view'" }
if {$ci ni {0 1}} { glancel::die "rfcore: -ci wants 0 or 1, not '$ci'" }
if {$calib ni {table term}} { glancel::die "rfcore: -calib wants table or term, not '$calib'" }
if {!$ci && ($reftab ne "" || $calib ne "table")} { glancel::die "rfcore: -table and -calib go with -ci 1" }
set R $glancel::root
# CI form: the calibration from the committed table's header, checked before anything runs
if {$ci} {
    if {$reftab eq ""} { set reftab [file join $R views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv] }
    if {![file exists $reftab]} { glancel::die "rfcore: -ci 1: no committed table $reftab" }
    set fh [open $reftab]; gets $fh hdr; close $fh
    if {![regexp {^# .*, corner (\S+), view (\S+), trim code (\d+), termination code (\d+) } $hdr -> hc hv kci cci]} {
        glancel::die "rfcore: -ci 1: $reftab:1: no calibration in the header (want '# ... corner C, view V, trim code K, termination code T (tools/gamma.tcl ...)')"
    }
    scan $kci %d kci; scan $cci %d cci
    if {$hc ne $corner || $hv ne $view} { glancel::die "rfcore: -ci 1: $reftab is the table of corner $hc, view $hv, not $corner, $view" }
    if {$kci > 15 || $cci > 63} { glancel::die "rfcore: -ci 1: $reftab:1: trim code $kci or termination code $cci out of range (0..15, 0..63)" }
    puts "rfcore -ci 1: calibration from [file tail $reftab]: trim code $kci, termination code $cci[expr {$calib eq "term" ? " (termination code re-picked at this trim)" : ""}]"
}
# the short form of a bench (CI): trim loop at one code (if k is given), sweep 3 points 59..61 GHz
# (a one-point sweep breaks ngspice's meas, doc/toolchain.md; 60 GHz is the same point as in the
# full 57..64 GHz sweep, so the table comes out the same); each edit must apply, else it stops
proc short_bench {name k dst} {
    set fh [open [file join $::R benches $name.spice]]; set t [read $fh]; close $fh
    set nk 1
    if {$k ne ""} { set nk [regsub -all -line {^(\s*)foreach k( [0-9]+)+\s*$} $t "\\1foreach k $k" t] }
    set na [regsub -all -line {^(\s*)ac lin [0-9]+ 57G 64G\s*$} $t {\1ac lin 3 59G 61G} t]
    set nj [regsub -all -line {^(\s*)while j < [0-9]+\s*$} $t {\1while j < 3} t]
    if {$nk != 1 || $na < 1 || $na != $nj} {
        glancel::die "rfcore: -ci 1: benches/$name.spice does not have the sweep the short form edits ('foreach k 0 1 ..' once: $nk, 'ac lin N 57G 64G': $na, 'while j < N': $nj)"
    }
    glancel::write_atomic $dst "* short form of benches/$name.spice written by tools/rfcore.tcl -ci 1: [expr {$k ne "" ? "trim code $k only, " : ""}]59..61 GHz\n$t"
}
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
# CI form: short benches and the table in build/ (or DIR), never in views/
set short {}; set gopt {}; set copt {}
if {$ci} {
    set sdir [file join $R build gen ci [expr {$resdir ne "" ? [file tail $resdir] : "results"}] $view]
    set sline [file join $sdir rf_line.$corner.spice]
    short_bench rf_line $kci $sline
    set short [list -src $sline]
    if {$resdir eq ""} { set tab [list -table [file join $R build gamma $view ci_$corner.tsv]] }
    set gopt [list -perfreq 0 {*}[expr {$calib eq "term" ? [list -trim $kci] : [list -force [list $kci $cci]]}]]
    set copt [list -freq 0]
}
step {*}$rb rf_cell $corner -view $view {*}$res -dut [file join $R cells tar tar.spice]
step {*}$rb rf_nodes $corner -view $view {*}$res {*}[lrange $dut 0 end-2]
step {*}$rb rf_line $corner -view $view {*}$res {*}$dut {*}$short
set out {}
if {[llength $tab]} { set out [list -out [lindex $tab 1]] }
step $tcl [file join $R tools gamma.tcl] $corner -view $view {*}$res {*}$out {*}$gopt
set g [glancel::read_results [file join [expr {$resdir ne "" ? $resdir : [file join $R build results]}] $view gamma.$corner.txt]]
set k [dict get $g trim_code]; set c [dict get $g term_code]
step {*}$rb rf_direct $corner -view $view {*}$res {*}$dut -param vtrim=[expr {$k*0.05}] -param ttc=$c
step $tcl [file join $R tools gamma_check.tcl] $corner -view $view {*}$res {*}$tab
step $tcl [file join $R tools cancel.tcl] $corner -view $view {*}$res {*}$tab {*}$copt
step {*}$rb rf_noise $corner -view $view {*}$res {*}$dut -param vtrim=[expr {$k*0.05}] -param ttc=$c
# CI form: the table against the committed one, after every step has run
if {$ci} {
    set rc [catch {exec $tcl [file join $R tools gamma_cmp.tcl] [lindex $tab 1] $reftab -tol 1e-5 2>@1} cmp opts]
    regsub {\n?child process exited abnormally$} $cmp {} cmp
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $opts -errorcode] 2] == 1} {
        puts $cmp; exit 3
    } elseif {$rc} { glancel::die $cmp }
    puts $cmp
}
