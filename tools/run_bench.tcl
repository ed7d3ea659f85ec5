#!/usr/bin/env tclsh
# Run one ngspice bench at one corner and write its measures as a result file.
#   tclsh tools/run_bench.tcl BENCH CORNER ?-view sch|pex? ?-dut FILE ...? ?-param name=value ...?
#                             ?-mismatch 0|1? ?-tag TAG? ?-results DIR? ?-src FILE?
# BENCH is a name in benches/ (without .spice). The bench's header line '* dut: a b' names the
# netlists it includes (repo-relative); -dut replaces them (for example with an extracted netlist
# or a faulted copy). Measures are the bench's 'MEAS name = value' lines. -src FILE runs FILE, a
# short form of the bench written by a tool (tools/rfcore.tcl -ci 1), under the bench's name.
# Lines 'DATA ...' (tables too large for result files) go to the same name with .dat.
# Result: build/results/<view>/<bench>.<corner>.txt (or <bench>-<tag>.<corner>.txt), written
# only when the run is clean; any old result of the same name is removed first.
# GLANCEL_NGSPICE_THREADS=N in the environment: ngspice's threads for the device models (its
# default is 2; on a loaded machine 1 thread is about as fast, and three runs at once then use three
# cores, not six).
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
source [file join $glancel::root spec spec.tcl]

proc usage {} { glancel::die "usage: run_bench.tcl BENCH CORNER ?-view sch|pex? ?-dut FILE...? ?-param k=v...? ?-mismatch 0|1? ?-tag TAG? ?-results DIR? ?-src FILE?" }
if {[llength $argv] < 2} usage
lassign $argv bench corner
set view sch; set duts {}; set params {}; set mismatch 0; set tag ""; set srcfile ""
set resroot [file join $glancel::root build results]
set rest [lrange $argv 2 end]
while {[llength $rest]} {
    set rest [lassign $rest opt val]
    switch -- $opt {
        -view     { set view $val }
        -dut      { lappend duts $val }
        -param    { if {![regexp {^[a-z_][a-z0-9_]*=\S+$} $val]} { glancel::die "bad -param '$val'" }; lappend params $val }
        -mismatch { set mismatch $val }
        -tag      { set tag $val }
        -results  { set resroot [file normalize $val] }
        -src      { set srcfile [file normalize $val] }
        default   usage
    }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view' (sch or pex)" }
if {[catch {corners::get $corner} e]} { glancel::die $e }
if {[catch {set kit [glancel::need_pdk]; glancel::need_tool ngspice} e]} { glancel::die $e }

set root $glancel::root
set src [file join $root benches $bench.spice]
if {![file exists $src]} { glancel::die "unknown bench '$bench' (no benches/$bench.spice)" }
if {$srcfile ne ""} {
    if {![file exists $srcfile]} { glancel::die "$bench: -src file not found: $srcfile" }
    set src $srcfile
}
set name [expr {$tag eq "" ? $bench : "$bench-$tag"}]
set res [file join $resroot $view $name.$corner.txt]
file delete -force $res [file rootname $res].dat

set fh [open $src]; set text [read $fh]; close $fh
if {![llength $duts]} {
    if {![regexp -line {^\* dut:\s*(.+)$} $text -> d]} { glancel::die "$bench: no '* dut:' header line" }
    foreach f $d { lappend duts [file join $root $f] }
}
set inc ""
foreach f $duts {
    set f [file normalize $f]
    if {![file exists $f]} { glancel::die "$bench: netlist not found: $f" }
    append inc ".include $f\n"
}
set run [file join $root build run [string map {/ _} [file tail $resroot]] $view $name $corner]
file delete -force $run; file mkdir $run
file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $run .spiceinit]
if {[info exists env(GLANCEL_NGSPICE_THREADS)] && $env(GLANCEL_NGSPICE_THREADS) ne ""} {
    if {![string is integer -strict $env(GLANCEL_NGSPICE_THREADS)] || $env(GLANCEL_NGSPICE_THREADS) < 1} {
        glancel::die "GLANCEL_NGSPICE_THREADS must be a positive integer, not '$env(GLANCEL_NGSPICE_THREADS)'"
    }
    set fh [open [file join $run .spiceinit] a]; puts $fh "set num_threads=$env(GLANCEL_NGSPICE_THREADS)"; close $fh
}
set cinc [corners::spice $corner $mismatch]
# -param values override the bench's own defaults: they go last in the netlist, before .control
set ptext ""
foreach p $params { append ptext ".param $p\n" }
if {$ptext ne ""} {
    set at [string first "\n.control\n" $text]
    if {$at < 0} { glancel::die "$bench: -param given but the bench has no '.control' line to put it before" }
    set text "[string range $text 0 $at]* -param overrides (tools/run_bench.tcl)\n$ptext[string range $text [expr {$at+1}] end]"
}
glancel::write_atomic [file join $run corner.inc] $cinc
glancel::write_atomic [file join $run dut.inc] $inc
glancel::write_atomic [file join $run bench.cir] $text

set t0 [clock milliseconds]
set rc [catch {exec sh -c "cd '$run' && exec ngspice -b bench.cir > ngspice.log 2> ngspice.err"} err]
set fh [open [file join $run ngspice.log]]; set log [read $fh]; close $fh
set fh [open [file join $run ngspice.err]]; set elog [read $fh]; close $fh
if {$rc} { glancel::die "$bench@$corner: ngspice failed (see $run/ngspice.log): [lindex [split $err \n] 0]" }
foreach line [split "$log\n$elog" \n] {
    if {[regexp {^\s*(Error|ERROR)\b|[Ee]rror:|no such vector|is not a valid|undefined} $line]} {
        glancel::die "$bench@$corner: ngspice reported '[string trim $line]' (see $run/ngspice.log)"
    }
}
set out "# bench $bench, corner $corner, view $view[expr {$mismatch ? ", mismatch models" : ""}]\n"
append out "# [join $params { }]\n"
if {$srcfile ne ""} { append out "# short form [file tail $srcfile] (not benches/$bench.spice)\n" }
set n 0; set data ""
foreach line [split "$log\n$elog" \n] {
    if {[regexp {^DATA\s+(.*)$} $line -> rest]} { append data "[string trim $rest]\n"; continue }
    if {[regexp {^MEAS\s+(\S+)\s*=\s*(\S*)\s*$} $line -> k v]} {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            glancel::die "$bench@$corner: measure $k is not a finite number: '$v' (see $run/ngspice.log)"
        }
        if {[catch {spec::measure_known $k} e]} { glancel::die "$bench@$corner: $e" }
        append out "$k = $v\n"; incr n
    } elseif {[regexp {^MEAS} $line]} {
        glancel::die "$bench@$corner: malformed measure line '$line'"
    }
}
if {$n == 0} { glancel::die "$bench@$corner: no measures printed (see $run/ngspice.log)" }
if {$data ne ""} { glancel::write_atomic [file rootname $res].dat $data } else { file delete -force [file rootname $res].dat }
glancel::write_atomic $res $out
puts [format "%-28s %-12s %-4s %3d measures  %5.1f s" $name $corner $view $n [expr {([clock milliseconds]-$t0)/1000.0}]]
