#!/usr/bin/env tclsh
# make faults (issue 7): run every test that plants a required fault, print one line per fault
# (the fault, the check that caught it, the figure it moved) and fail if any required fault
# escaped its check or was never planted. The list of required faults is tests/faultlib.tcl.
# The block tests get GLANCEL_FAULTS_ONLY=1 in their environment and may skip what plants no
# fault. make test collects the same FAULT lines from its own stages (no second run).
source [file join [file dirname [info script]] .. tools lib.tcl]
source [file join [file dirname [info script]] faultlib.tcl]
set R $glancel::root
set TCL [info nameofexecutable]
set scripts [list [file join $R tests layout.tcl] [file join $R tests fault_rfcore.tcl]]
foreach s [lsort [glob -nocomplain [file join $R tests block_*.tcl]]] { lappend scripts $s }
# -only a,b: run only these scripts (by file name); the required faults they do not plant are
# still reported as missing, so a partial run never passes
if {[llength $argv] == 2 && [lindex $argv 0] eq "-only"} {
    set want [split [lindex $argv 1] ,]
    foreach w $want { if {[lsearch -exact [lmap s $scripts {file tail $s}] $w] < 0} { glancel::die "faults: no test script '$w'" } }
    set scripts [lmap s $scripts { expr {[file tail $s] in $want ? $s : [continue]} }]
} elseif {[llength $argv]} { glancel::die "usage: faults.tcl ?-only script.tcl,...?" }
set env(GLANCEL_FAULTS_ONLY) 1
set seen {}; set bad 0
foreach s $scripts {
    set t0 [clock milliseconds]
    set rc [catch {exec $TCL $s 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set f [faults::parse $out]
    lappend seen {*}$f
    puts [format "%-28s exit %s, %d fault line(s), %.0f s" [file tail $s] [expr {$rc ? "non-zero" : 0}] [llength $f] [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$rc} { foreach l [split $out \n] { if {[string match "FAIL *" $l]} { puts "  $l" } } }
}
set bad [faults::summary $seen]
exit [expr {$bad ? 1 : 0}]
