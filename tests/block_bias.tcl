#!/usr/bin/env tclsh
# Bias core tests (issue 4), run by tests/run.tcl (make test) and make bias-test.
# Prints 'PASS name' / 'FAIL name: why'; exits 1 on any failure.
#  - short forms on the schematic: sleep, power and wake at typ, slow and fast; the whole top at 24
#    codes (DNL of the carries, |Gamma| through the RF table), the 40-run fixed-seed Monte Carlo,
#    start-up ramps and the line step at typ (make bias: every bench at the three corners); the
#    rows of the spec table they feed
#  - planted faults in copies under build/faults (sources untouched), each must fail its row:
#    one DAC thermometer segment (XS4, 32 units) at half width -> dnl, monotonic, bias_top_dnl;
#    start-up injector MS opened -> wake; the DAC gate line's sleep pull-up wired to ground instead
#    of V_dd (a wrong-rail error) -> sleep
#  - layout: kit DRC and LVS of build/layout/bias.gds (tools/layout/bias_flow.tcl); planted in GDS
#    copies: a Metal1 sliver (DRC), two pins shorted on Metal4 (LVS); one job of the pool
#    ('tclsh tests/block_bias.tcl -layout')
#  - bad input to the bias tools: one clear error line and a non-zero exit
# Every bench and the layout job run in one pool, longest first, at most two at once (CI has two
# cores); the total time is printed at the end.
# At most two ngspice jobs at once (CI has two cores).
source [file join [file dirname [info script]] .. tools lib.tcl]
set ROOT $glancel::root
cd $ROOT
set B [file join $ROOT build]
set F [file join $B faults]
file mkdir $F
set TCL [info nameofexecutable]
set T0 [clock milliseconds]
set nfail 0; set npass 0
proc ok {n} { global npass; incr npass; puts "PASS $n" }
proc bad {n why} { global nfail; incr nfail; puts "FAIL $n: [string map {\n { | }} $why]" }
proc check {n cond why} { if {[uplevel 1 [list expr $cond]]} { ok $n } else { bad $n $why } }
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out {} out
        return [list $code $out]
    }
    return [list 0 $out]
}
# run commands two at a time (a new one starts as soon as any finishes); returns a list of
# {rc output} in the order given
proc parallel {cmds {nj 2}} {
    global PAR
    array unset PAR
    set PAR(queue) {}; set PAR(n) 0; set PAR(done) 0; set PAR(running) 0; set PAR(nj) $nj
    foreach c $cmds { lappend PAR(queue) [list $PAR(n) $c]; incr PAR(n) }
    par_fill
    while {$PAR(done) < $PAR(n)} { vwait PAR(done) }
    set out {}
    for {set k 0} {$k < $PAR(n)} {incr k} { lappend out $PAR(res,$k) }
    return $out
}
proc par_fill {} {
    global PAR
    while {$PAR(running) < $PAR(nj) && [llength $PAR(queue)]} {
        set PAR(queue) [lassign $PAR(queue) q]
        lassign $q k c
        set fh [open "|$c 2>@1" r]
        fconfigure $fh -blocking 0
        set PAR(buf,$k) ""
        fileevent $fh readable [list par_read $k $fh]
        incr PAR(running)
    }
}
proc par_read {k fh} {
    global PAR
    append PAR(buf,$k) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc [catch {close $fh}]
    set PAR(res,$k) [list $rc $PAR(buf,$k)]
    incr PAR(running) -1
    par_fill
    incr PAR(done)
}
proc stage {name} { global T1; if {[info exists T1]} { puts [format "  stage time %.0f s" [expr {([clock milliseconds]-$T1)/1000.0}]] }; set T1 [clock milliseconds]; puts "-- $name" }
proc rows {name rows corners {resdir ""} {want 0}} {
    # hold rows at corners; want 0: every row must pass; want 1: every row must fail
    global TCL
    set args [list -views sch -rows [join $rows ,] -corners [join $corners ,]]
    if {$resdir ne ""} { lappend args -results $resdir }
    lassign [run $TCL tools/check.tcl {*}$args] rc out
    if {$rc == 2} { bad $name "checker error: $out"; return }
    foreach r $rows {
        set line [lsearch -inline -regexp [split $out \n] "^$r\\s"]
        if {$line eq ""} { bad $name/$r "row not printed"; continue }
        set pass [string match "* PASS" [string trimright $line]]
        if {$want == 0} {
            check $name/$r {$pass} [string trim $line]
        } else {
            # a fault is caught by its figure, not by a missing result
            check $name/$r {!$pass && ![string match *MISSING* $line]} "the planted fault passed (or left no figure): [string trim $line]"
        }
    }
}
set RUN [list $TCL tools/run_bench.tcl]

# ------------------------------------------------------------------ layout (a job of its own)
# 'tclsh tests/block_bias.tcl -layout': the layout flow and its planted faults, run as one job of
# the pool below (it prints its own PASS/FAIL lines)
if {[lindex $argv 0] eq "-layout"} {
# ------------------------------------------------------------------ layout
set env(KPY) [expr {[info exists env(KPY)] ? $env(KPY) : [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]}]
lassign [run $TCL tools/layout/bias_flow.tcl layout drc lvs] rc out
check layout/flow {$rc == 0} $out
foreach l [split $out \n] { if {[string match "result *" $l]} { puts "  $l" } }
lassign [run $TCL tools/check.tcl -views layout -rows drc_bias,lvs_bias] rc out
check layout/rows {$rc == 0} $out
set pins [file join $B layout bias_pins.txt]
if {[file exists $pins]} {
    set fh [open $pins]; set pt [read $fh]; close $fh
    foreach l [split [string trim $pt] \n] { lassign $l n x y; set PX($n) $x; set PY($n) $y }
    set g [file join $B layout bias.gds]
    set fd [file join $F bias_drc_sliver.gds]; set fl [file join $F bias_lvs_short.gds]
    file delete -force $fd $fl [file join $F rbias_lay]
    # the bar across the two pins' Metal4 stubs on the bottom edge (PY: the stub's centre)
    set y0 [expr {$PY(a0) - 0.2}]
    exec $env(KPY) tools/layout/gds_tool.py edit $g $fd add:bias:8/0:[expr {$PX(a0)}],[expr {$PY(a0)-6}],[expr {$PX(a0)+0.1}],[expr {$PY(a0)-5.9}]
    exec $env(KPY) tools/layout/gds_tool.py edit $g $fl add:bias:50/0:[expr {$PX(a0)-0.15}],$y0,[expr {$PX(a1)+0.15}],[expr {$y0+0.4}]
    lassign [run $TCL tools/layout/bias_flow.tcl drc -gds $fd -results [file join $F rbias_lay]] rc out
    check layout/fault_drc_runs {$rc == 0} $out
    lassign [run $TCL tools/check.tcl -results [file join $F rbias_lay] -views layout -rows drc_bias] rc out
    check layout/fault_drc_caught {$rc == 1 && [string match "*drc_bias*FAIL*" $out] && ![string match *MISSING* $out]} "a Metal1 sliver passed DRC (or left no figure): $out"
    lassign [run $TCL tools/layout/bias_flow.tcl lvs -gds $fl -results [file join $F rbias_lay]] rc out
    check layout/fault_lvs_runs {$rc == 0} $out
    lassign [run $TCL tools/check.tcl -results [file join $F rbias_lay] -views layout -rows lvs_bias] rc out
    check layout/fault_lvs_caught {$rc == 1 && [string match "*lvs_bias*FAIL*" $out] && ![string match *MISSING* $out]} "two shorted pins passed LVS (or left no figure): $out"
} else { bad layout/pins "no $pins" }
    puts [format "block_bias -layout: %d passed, %d failed, %.0f s" $npass $nfail [expr {([clock milliseconds]-$T0)/1000.0}]]
    exit [expr {$nfail ? 1 : 0}]
}

# ------------------------------------------------------------------ planted faults (netlists)
set fh [open [file join $ROOT cells bias bias.spice]]; set src [read $fh]; close $fh
proc fault {name args} {
    global src F
    set t $src
    foreach {from to} $args {
        set t2 [string map [list $from $to] $t]
        check fault/$name/applied {$t2 ne $t} "pattern '$from' not found in cells/bias/bias.spice"
        set t $t2
    }
    set f [file join $F bias_$name.spice]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}
set tar [file join $ROOT cells tar tar.spice]
# one thermometer segment (segment 4, on from code 128) at half width: a copy of bias_seg32 with
# half the source, instantiated for XS4 only
set fmsb [fault msb_half "XS4 s4b out pg vdd gnd bias_seg32" "XS4 s4b out pg vdd gnd bias_seg32h" \
    ".subckt bias_seg32 sb out pg vdd gnd" ".subckt bias_seg32h sb out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=8u l=5u ng=2
XI2 sb sp vdd gnd bias_inv
XSO out sb x vdd sg13_hv_pmos w=4u l=0.5u ng=2
XSD gnd sp x vdd sg13_hv_pmos w=4u l=0.5u ng=2
.ends bias_seg32h
.subckt bias_seg32 sb out pg vdd gnd"]
set fsu  [fault startup_open "XMS q1 z vdd vdd sg13_hv_pmos" "XMS q1_open z vdd vdd sg13_hv_pmos"]
set fslp [fault sleep_rail "XMSD pgd en vdd vdd sg13_hv_pmos" "XMSD pgd en gnd vdd sg13_hv_pmos"]
foreach d {msb startup sleep} { file delete -force [file join $F rbias_$d] }

# ------------------------------------------------------------------ one pool of jobs, two at a time
# longest first: the layout job, the 40-run Monte Carlo, the start-up ramps, the whole top, ...
# Short forms: the whole top (bias_top) at typ only (make bias holds it at slow and fast too);
# wake, sleep and power at typ, slow and fast.
stage "schematic benches, planted faults, layout (one pool, two jobs at a time)"
set jobs [list [list layout]]
lappend jobs [list bias_mc typ -mismatch 1 -param nruns=40] [list bias_startup typ] [list bias_top typ] \
    [list bias_top typ -dut $fmsb -dut $tar -results [file join $F rbias_msb]] \
    [list bias_wake typ -dut $fsu -dut $tar -results [file join $F rbias_startup]]
foreach c {typ slow fast} { lappend jobs [list bias_wake $c] }
lappend jobs [list bias_line typ] [list bias_mc typ -mismatch 1 -param nruns=3 -dut $fmsb -results [file join $F rbias_msb]]
foreach c {typ slow fast} { lappend jobs [list bias_power $c] }
lappend jobs [list bias_power typ -dut $fslp -dut $tar -results [file join $F rbias_sleep]]
set cmds [lmap j $jobs { expr {$j eq "layout" ? [list $TCL [info script] -layout] : [list {*}$RUN {*}$j]} }]
foreach j $jobs r [parallel $cmds] {
    lassign $r rc txt
    if {$j eq "layout"} {
        # the layout job's own check lines, counted here
        foreach l [split $txt \n] {
            if {[regexp {^PASS (\S+)} $l -> n]} { ok $n } elseif {[regexp {^FAIL (\S+): (.*)$} $l -> n why]} { bad $n $why } \
            elseif {[string match "  *" $l] || [string match "block_bias -layout*" $l]} { puts $l }
        }
        check layout/job {$rc == 0} "the layout job failed"
        continue
    }
    set tag [expr {[string match *faults* $j] ? "fault/run" : "run"}]
    check $tag/[join [lrange $j 0 1] /] {$rc == 0} $txt
}
stage "rows"
foreach c {typ} {
    lassign [run $TCL tools/bias_gamma.tcl $c] rc out
    check gamma/$c {$rc == 0} $out
    if {$rc == 0} { puts "  $out" }
}
rows sch {wake sleep power} {typ slow fast}
rows sch {bias_top_dnl} {typ}
rows sch {dnl monotonic bias_startup bias_line} {typ}
# the Monte Carlo really ran 40 runs with the mismatch models
set mcres [file join $B results sch bias_mc.typ.txt]
if {[file exists $mcres]} {
    set d [glancel::read_results $mcres]
    check mc/runs {[dict get $d bias_mc_runs] == 40} "bias_mc_runs = [dict get $d bias_mc_runs]"
    set fh [open $mcres]; set t [read $fh]; close $fh
    check mc/mismatch_models {[string match "*mismatch models*" $t]} "result header does not say mismatch models"
    puts "  Monte Carlo (typ, 40 runs): worst |DNL| [dict get $d dnl_mc_max_lsb] LSB, non-monotonic runs [dict get $d mono_mc_fail_runs]"
} else { bad mc/runs "no result $mcres" }

rows fault/msb_half {dnl monotonic bias_top_dnl} {typ} [file join $F rbias_msb] 1
rows fault/startup_open {wake} {typ} [file join $F rbias_startup] 1
rows fault/sleep_rail {sleep} {typ} [file join $F rbias_sleep] 1
# the required faults' lines for the sign-off gate (tests/faultlib.tcl): caught when every named
# row fails with a figure
source [file join $ROOT tests faultlib.tcl]
proc caught {rows dir} {
    global TCL
    lassign [run $TCL tools/check.tcl -views sch -corners typ -rows [join $rows ,] -results $dir] rc out
    if {$rc != 1} { return 0 }
    foreach r $rows {
        set line [lsearch -inline -regexp [split $out \n] "^$r\\s"]
        if {$line eq "" || [string match "* PASS" [string trimright $line]] || [string match *MISSING* $line]} { return 0 }
    }
    return 1
}
proc figv {dir bench key} {
    if {[catch {glancel::read_results [file join $dir sch $bench.typ.txt]} d] || ![dict exists $d $key]} { return ? }
    dict get $d $key
}
set dm [file join $F rbias_msb]; set ds [file join $F rbias_startup]
puts [faults::line dac_msb_half [caught {dnl monotonic} $dm] "dnl/monotonic rows (40-run MC check, typ)" \
    "MC worst DNL [figv $dm bias_mc dnl_mc_max_lsb] LSB (limit 0.5), non-monotonic runs [figv $dm bias_mc mono_mc_fail_runs]" \
    "bias: magnitude DAC segment 4 (32 units, on from code 128) at half width"]
puts [faults::line startup_open [caught {wake} $ds] "wake row (wake bench, typ)" \
    "settling [figv $ds bias_wake wake_settle_us] us (limit 2)" "bias: start-up injection device MS opened (drain cut)"]

# ------------------------------------------------------------------ bad input
stage "bad input to the bias tools"
lassign [run $TCL tools/bias_gamma.tcl warm] rc out
check badinput/gamma_corner {$rc != 0 && [string match "*unknown corner 'warm'*" $out] && [llength [split [string trim $out] \n]] == 1} "rc $rc: $out"
lassign [run $TCL tools/bias_gamma.tcl typ -results [file join $F nothing]] rc out
check badinput/gamma_missing {$rc != 0 && [string match "*missing*bias_top*" $out]} "rc $rc: $out"
lassign [run $TCL tools/bias_run.tcl bias_power] rc out
check badinput/run_job {$rc != 0 && [string match "*bad job*" $out]} "rc $rc: $out"
lassign [run $TCL tools/bias_mc_report.tcl [file join $F nothing.dat] -out [file join $F r.md]] rc out
check badinput/mc_report_missing {$rc != 0 && [string match "*missing*" $out] && ![file exists [file join $F r.md]]} "rc $rc: $out"
lassign [run $TCL hand/bias.tcl] rc out
check hand/runs {$rc == 0 && [regexp -line {^HAND dnl_margin_sigma = (\S+)$} $out -> z] && $z > 4.0} "rc $rc"

stage done
puts [format "block_bias: %d passed, %d failed, %.0f s" $npass $nfail [expr {([clock milliseconds]-$T0)/1000.0}]]
exit [expr {$nfail ? 1 : 0}]
