#!/usr/bin/env tclsh
# Run bias-core benches (issue 4), several at a time.
#   tclsh tools/bias_run.tcl ?-j N? ?-results DIR? ?-view sch|pex? ?-dut FILE ...? JOB ...
# JOB is BENCH:CORNER or BENCH:CORNER:mc (the kit's mismatch sections) with an optional
# ,param=value list and an optional @TAG (the result file's tag): bias_wake:typ,code=16@m16. Each job is one tools/run_bench.tcl call; at most N
# (default 2; CI has two cores) run at once. After bias_top jobs, tools/bias_gamma.tcl is run for
# the same corner and view. Prints each job's line; exit 1 if any job failed (all are run).
source [file join [file dirname [info script]] lib.tcl]

proc usage {} { glancel::die "usage: bias_run.tcl ?-j N? ?-results DIR? ?-view sch|pex? ?-dut FILE ...? BENCH:CORNER[:mc][,k=v...] ..." }
set nj 2; set common {}; set jobs {}; set view sch; set resdir ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j       { set nj [lindex $argv [incr i]]; if {![string is integer -strict $nj] || $nj < 1} usage }
        -results { set resdir [lindex $argv [incr i]]; lappend common -results $resdir }
        -view    { set view [lindex $argv [incr i]]; lappend common -view $view }
        -dut     { lappend common -dut [lindex $argv [incr i]] }
        default  { lappend jobs $a }
    }
}
if {![llength $jobs]} usage
set tcl [info nameofexecutable]
set run [file join $glancel::root tools run_bench.tcl]
set cmds {}
foreach j $jobs {
    set tag ""
    if {[regexp {^(.*)@([A-Za-z0-9_]+)$} $j -> j0 tag]} { set jj $j0 } else { set jj $j }
    set parts [split $jj ,]
    set head [split [lindex $parts 0] :]
    if {[llength $head] < 2 || [llength $head] > 3} { glancel::die "bad job '$j'" }
    lassign $head bench corner mc
    set c [list $tcl $run $bench $corner {*}$common]
    if {$mc eq "mc"} { lappend c -mismatch 1 } elseif {$mc ne ""} { glancel::die "bad job '$j' (third field: mc)" }
    foreach p [lrange $parts 1 end] { lappend c -param $p }
    if {$tag ne ""} { lappend c -tag $tag }
    lappend cmds [list $j $bench $corner $c]
}
set fail 0; set running {}; set queue $cmds
proc finish {fh j bench corner} {
    global fail tcl common resdir view
    set txt [read $fh]
    set rc [catch {close $fh}]
    puts -nonewline $txt
    if {$rc} { incr fail; puts "bias_run: $j failed"; return }
    if {$bench eq "bias_top"} {
        set g [list $tcl [file join $glancel::root tools bias_gamma.tcl] $corner -view $view]
        if {$resdir ne ""} { lappend g -results $resdir }
        if {[catch {exec {*}$g 2>@1} out]} { incr fail; puts "bias_run: bias_gamma $corner failed: $out" } else { puts $out }
    }
}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $nj && [llength $queue]} {
        set queue [lassign $queue q]
        lassign $q j bench corner c
        set fh [open "|$c 2>@1" r]
        lappend running [list $fh $j $bench $corner]
    }
    set r [lindex $running 0]; set running [lrange $running 1 end]
    finish {*}$r
}
exit [expr {$fail ? 1 : 0}]
