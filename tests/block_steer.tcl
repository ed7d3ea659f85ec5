#!/usr/bin/env tclsh
# Phase decoder and bias steering tests (issue 5), run by tests/run.tcl (make test) and
# make steer-test. Prints 'PASS name' / 'FAIL name: why' (other lines are information); exits 1
# on any failure. Short form:
#  - layout (cells/steer/layout.tcl), kit DRC (full deck, no density) and LVS (deep, sizes) of
#    build/steer/steer.gds; output pitch = the line section l_s, outputs at the top edge, inputs
#    at the left/bottom edge; klayout-pex 2.5D CC
#  - the one-hot bench (benches/steer_onehot.spice) at typ, slow and fast: on the extracted
#    netlist every one of the 64 codes with en = 1 (one-hot, steering error; quick=1), on the
#    schematic the rest (en = 0 codes, steering error at 1 LSB, one-hot, leakage into the off
#    cells and steering error at 125 C, sleep current; quick=4): the schematic does not repeat the
#    64 codes the extracted run covers (make steer and make steer-pex run the whole bench on
#    each view); the code-change bench (benches/steer_switch.spice) on the schematic at fast
#    (the smallest margin; make steer runs all three)
#  - the spec rows those results feed (tools/check.tcl): onehot, steer_err (sch, pex),
#    steer_leak, steer_sleep, steer_overlap, steer_settle (sch), drc_steer, lvs_steer (layout)
#  - planted faults, in copies under build/faults/steer (sources untouched):
#    outputs b5 and b6 shorted in the netlist (row 6 drives b5): the one-hot check and the
#    steering-error check must fail; the same two outputs shorted in the layout (a Metal2 bar
#    between the b5 and b6 pins): LVS must fail; and one fault per other check of the block:
#    a static path asleep (steer_sleep), a conducting off switch (steer_leak), no pull-downs
#    (steer_overlap), a slow row selection (steer_settle), a Metal2 line 0.1 um wide (DRC), a
#    Metal2 shape above the outputs (the pin-place check of the flow)
# Prints its wall time at the end.
# At most two simulations (or tools) at once: CI has two cores (STEER_JOBS=3 allows three).
source [file join [file dirname [info script]] .. tools lib.tcl]
set ROOT $glancel::root
cd $ROOT
set B [file join $ROOT build]
set F [file join $B faults steer]
set TCL [info nameofexecutable]
set T0 [clock milliseconds]
set nfail 0
proc ok {n} { puts "PASS $n" }
proc bad {n why} { global nfail; incr nfail; puts "FAIL $n: [string map {\n { | }} $why]" }
proc check {n cond why} { if {[uplevel 1 [list expr $cond]]} { ok $n } else { bad $n $why } }
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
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

# ---- a small job pool: jobs {name deps cmd}; at most NJ at once; a job runs when its deps ended
# (whatever their exit code: the checks below look at the results). Returns name -> {rc output s}.
# jobs at once: 2 (CI has two cores); STEER_JOBS may raise it to 3 (the machine's limit)
set NJ 2
if {[info exists env(STEER_JOBS)] && $env(STEER_JOBS) in {1 2 3}} { set NJ $env(STEER_JOBS) }
proc pool {jobs} {
    global NJ pool_done pool_run
    array unset pool_done; array unset pool_run
    set pending $jobs; set res [dict create]
    while {[llength $pending] || [array size pool_run]} {
        set still {}
        foreach j $pending {
            lassign $j name deps cmd
            set ready 1
            foreach d $deps { if {![dict exists $res $d]} { set ready 0 } }
            if {$ready && [array size pool_run] < $NJ} {
                set fh [open "|$cmd 2>@1" r]
                fconfigure $fh -blocking 0
                set pool_run($name) [list $fh "" [clock milliseconds]]
                fileevent $fh readable [list pool_read $name]
            } else { lappend still $j }
        }
        set pending $still
        if {[array size pool_run]} {
            vwait pool_done(any)
            foreach n [array names pool_done] {
                if {$n eq "any"} continue
                dict set res $n $pool_done($n)
                unset pool_done($n)
            }
        } elseif {[llength $pending]} {
            error "job pool: jobs wait on missing dependencies: $pending"
        }
    }
    return $res
}
proc pool_read {name} {
    global pool_run pool_done
    lassign $pool_run($name) fh buf t0
    append buf [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        set rc [catch {close $fh}]
        unset pool_run($name)
        set pool_done($name) [list $rc $buf [expr {([clock milliseconds]-$t0)/1000.0}]]
        set pool_done(any) 1
    } else {
        set pool_run($name) [list $fh $buf $t0]
    }
}

set KPY [expr {[info exists env(KPY)] && $env(KPY) ne "" ? $env(KPY) : ([info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3")}]
set env(KPY) $KPY
set FLOW [list $TCL tools/layout/steer_flow.tcl]
set PEX [file join $B steer pex steer_pex.spice]
set TAR [file join $ROOT cells tar tar.spice]

# ---- the planted netlist fault: b5 and b6 shorted (row 6 drives b5; port b6 left open)
file delete -force $F
file mkdir $F
set src [readf [file join $ROOT cells steer steer.spice]]
set flt [string map {"XR6 na1 nb1 isel b6 vtrim vdd gnd steer_row" "XR6 na1 nb1 isel b5 vtrim vdd gnd steer_row"} $src]
check fault_netlist_applied {$flt ne $src} "pattern for row 6 not found in cells/steer/steer.spice"
set fnet [file join $F steer_short_b5_b6.spice]
glancel::write_atomic $fnet $flt
# further planted faults, one for each of the block's other checks:
#   sleep: the dummy's weak pull-down gate on vdd, a static path asleep -> steer_sleep
#   leak: row 6's nmos switch gate on vdd, an off switch that conducts -> steer_leak
#   nopd: the pull-downs to vtrim never on (gates on gnd) -> steer_overlap
#   slowgate: the row NOR's pmos 0.3/6 (slow selection) -> steer_settle
set row [string range $src [string first ".subckt steer_row" $src] [expr {[string first ".ends steer_row" $src]+14}]]
set leaky [string map {".subckt steer_row " ".subckt steer_row_leaky " ".ends steer_row" ".ends steer_row_leaky" "XMT s h isel gnd" "XMT s vdd isel gnd"} $row]
set fl [dict create \
    sleep [string map {"XMNH h act gnd gnd sg13_hv_nmos" "XMNH h vdd gnd gnd sg13_hv_nmos"} $src] \
    leak "[string map {"XR6 na1 nb1 isel b6 vtrim vdd gnd steer_row" "XR6 na1 nb1 isel b6 vtrim vdd gnd steer_row_leaky"} $src]\n$leaky\n" \
    nopd [string map {"XMDA s na vtrim gnd" "XMDA s gnd vtrim gnd" "XMDB s nb vtrim gnd" "XMDB s gnd vtrim gnd"} $src] \
    slowgate [string map {"XMPA m na vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2\nXMPB h nb m vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2" "XMPA m na vdd vdd sg13_hv_pmos w=0.3e-6 l=6e-6 ng=1\nXMPB h nb m vdd sg13_hv_pmos w=0.3e-6 l=6e-6 ng=1"} $src]]
dict for {k t} $fl {
    check fault_${k}_applied {$t ne $src && [string length $t] >= [string length $src]-20} "pattern for fault $k not found in cells/steer/steer.spice"
    glancel::write_atomic [file join $F steer_$k.spice] $t
}

set jobs {}
# order = priority: the extraction and the extracted-view runs are the critical path
lappend jobs [list layout {} "$FLOW layout"]
# klayout-pex's venv (make pex-venv) if this is a fresh tree
if {![file executable [file join $B pex-venv bin kpex]]} {
    lappend jobs [list venv {} "[lindex [auto_execok make] 0] -s pex-venv"]
    lappend jobs [list pex {layout venv} "$FLOW pex"]
} else {
    lappend jobs [list pex {layout} "$FLOW pex"]
}
# the extracted view: every one of the 64 codes with en = 1 (one-hot, steering error), quick=1;
# the schematic: the other runs (en = 0 codes, 1 LSB, 125 C one-hot and leakage, sleep), quick=4
# (make steer / make steer-pex run the whole bench on both views)
foreach c {typ slow fast} {
    lappend jobs [list oh_pex_$c {pex} "$TCL tools/run_bench.tcl steer_onehot $c -view pex -dut $TAR -dut $PEX -param quick=1"]
}
lappend jobs [list drclvs {layout} "$FLOW drc lvs"]
# (the schematic's runs every 16th code: 4 en = 0 codes, 2 selected codes in each of the 1 LSB,
# 125 C and zero-current runs, 4 sleep codes at 125 C; the leakage does not depend on the cell)
# the code-change transient at fast, the smallest margin of the two-cell peak (make steer runs
# typ, slow and fast; the planted faults run it at typ)
foreach c {typ slow fast} {
    lappend jobs [list oh_sch_$c {} "$TCL tools/run_bench.tcl steer_onehot $c -param quick=4 -param ustep=16"]
}
lappend jobs [list sw_fast {} "$TCL tools/run_bench.tcl steer_switch fast"]
lappend jobs [list fault_oh {} "$TCL tools/run_bench.tcl steer_onehot typ -dut $TAR -dut $fnet -param quick=1 -results [file join $F steer_res]"]
lappend jobs [list fault_sleep {} "$TCL tools/run_bench.tcl steer_onehot typ -dut $TAR -dut [file join $F steer_sleep.spice] -param quick=2 -results [file join $F steer_res_sleep]"]
lappend jobs [list fault_leak {} "$TCL tools/run_bench.tcl steer_onehot typ -dut $TAR -dut [file join $F steer_leak.spice] -param quick=3 -results [file join $F steer_res_leak]"]
# (the code-change faults on the first change alone, P1 -> P32: quick=1 of steer_switch)
lappend jobs [list fault_nopd {} "$TCL tools/run_bench.tcl steer_switch typ -dut $TAR -dut [file join $F steer_nopd.spice] -param quick=1 -results [file join $F steer_res_nopd]"]
lappend jobs [list fault_slowgate {} "$TCL tools/run_bench.tcl steer_switch typ -dut $TAR -dut [file join $F steer_slowgate.spice] -param quick=1 -results [file join $F steer_res_slowgate]"]
# the layout fault: a Metal2 bar over the b5 and b6 pins (top edge of rows 5 and 6; output k at
# x = (k-1) l_s from the cell's origin, the rows' top edge at y = 13.6)
source [file join $ROOT spec design.tcl]
set ls [design::get ls_um]
set x5 [expr {4*$ls}]; set x6 [expr {5*$ls}]
set fgds [file join $F steer_short_b5_b6.gds]
lappend jobs [list fault_lvs {layout} "$KPY tools/layout/gds_tool.py edit [file join $B steer steer.gds] $fgds add:steer:10/0:[expr {$x5-0.13}],13.45,[expr {$x6+0.13}],13.75"]
lappend jobs [list fault_lvs_run {fault_lvs} "$FLOW lvs -gds $fgds -out [file join $F lvs] -results [file join $F steer_res]"]
# a DRC fault: a Metal2 line 0.1 um wide (Metal2 width 0.2) in a free part of the row cell; the
# kit deck runs on that cell alone (the design's run above covers it inside steer; a third of
# the time of the whole column)
set fdrc [file join $F steer_m2_width.gds]
lappend jobs [list fault_drc {layout} "$KPY tools/layout/gds_tool.py edit [file join $B steer steer.gds] $fdrc add:steer_row:10/0:7.0,10.0,7.1,11.0"]
lappend jobs [list fault_drc_run {fault_drc} "$FLOW drc -gds $fdrc -cell steer_row -out [file join $F drc] -results [file join $F steer_res_drc]"]
# a pin-place fault: a Metal2 shape above the outputs (they are no longer at the top edge)
set fpin [file join $F steer_above_outputs.gds]
lappend jobs [list fault_pins {layout} "$KPY tools/layout/gds_tool.py edit [file join $B steer steer.gds] $fpin add:steer:10/0:300.0,15.0,300.3,15.5"]
lappend jobs [list fault_pins_run {fault_pins} "$FLOW pins -gds $fpin -out [file join $F pins]"]

set res [pool $jobs]
dict for {n r} $res {
    lassign $r rc out s
    puts [format "  job %-14s %6.1f s  exit %d" $n $s $rc]
}
proc jobok {name} {
    global res
    lassign [dict get $res $name] rc out
    check job_$name {$rc == 0} $out
    return [expr {$rc == 0}]
}

# ---- layout
jobok layout
if {[jobok drclvs]} {
    set d [glancel::read_results [file join $B results layout steer_layout.typ.txt]]
    puts [format "  layout %.2f x %.2f um (%.0f um2), output pitch %s um, output 1 at x = %s um from the origin" \
              [dict get $d steer_width_um] [dict get $d steer_height_um] [dict get $d steer_bbox_um2] \
              [dict get $d steer_pitch_um] [dict get $d steer_x_b1_um]]
    check pitch_is_line_section {abs([dict get $d steer_pitch_um] - $ls) < 0.001} "pitch [dict get $d steer_pitch_um] um, l_s $ls um"
    lassign [run $TCL tools/check.tcl -views layout -rows drc_steer,lvs_steer] rc out
    check drc_lvs_rows {$rc == 0} $out
}
jobok pex

# ---- benches and rows (views as run here: one-hot and steering error on both, leakage and sleep
# on the schematic)
foreach c {typ slow fast} { jobok oh_sch_$c; jobok oh_pex_$c }
jobok sw_fast
lassign [run $TCL tools/check.tcl -rows onehot,steer_err -views sch,pex] rc out
check rows_onehot_err {$rc == 0} $out
foreach l [split $out \n] { if {[regexp {^(onehot|steer_)} $l]} { puts "  $l" } }
lassign [run $TCL tools/check.tcl -rows steer_leak,steer_sleep -views sch] rc out
check rows_leak_sleep {$rc == 0} $out
foreach l [split $out \n] { if {[regexp {^steer_} $l]} { puts "  $l" } }
lassign [run $TCL tools/check.tcl -rows steer_overlap,steer_settle -views sch -corners fast] rc out
check rows_overlap_settle {$rc == 0} $out
foreach l [split $out \n] { if {[regexp {^steer_} $l]} { puts "  $l" } }
proc fmtm {d k fmt} { expr {[dict exists $d $k] ? [format $fmt [dict get $d $k]] : "-"} }
foreach v {sch pex} {
    foreach c {typ slow fast} {
        set f [file join $B results $v steer_onehot.$c.txt]
        if {![file exists $f]} continue
        set d [glancel::read_results $f]
        puts "  $v [format %-4s $c] one-hot errors [fmtm $d onehot_errors %d], steering error [fmtm $d steer_error_lsb %.4f] LSB, off-cell leakage at 125 C [fmtm $d offcell_leak_lsb %.2g] LSB, static [fmtm $d steer_static_na %.3g] nA, sleep [fmtm $d steer_sleep_na %.3g] nA (125 C [fmtm $d steer_sleep125_na %.3g] nA), isel max [fmtm $d steer_isel_max_v %.2f] V"
        # codes simulated: 64 (run 1) on the extracted view, 4 + 3 x 2 at ustep 16 on the schematic
        set want [expr {$v eq "pex" ? 64 : 10}]
        check codes_run_${v}_$c {[dict exists $d steer_codes_run] && [dict get $d steer_codes_run] >= $want} "[fmtm $d steer_codes_run %d] codes simulated, $want expected"
    }
}
foreach c {fast} {
    set f [file join $B results sch steer_switch.$c.txt]
    if {![file exists $f]} continue
    set d [glancel::read_results $f]
    puts [format "  sch %-4s code change: two-cell peak %.3f FS, second cell %.3f FS, single-cell peak %.3f FS, pin-current peak %.2f FS, settling %.1f ns, %.2f pC per change, supply peak %.2f mA" \
              $c [dict get $d steer_overlap_fs] [dict get $d steer_second_fs] [dict get $d steer_peak_fs] \
              [dict get $d steer_pin_peak_fs] [dict get $d steer_settle_ns] [dict get $d steer_switch_pc] [dict get $d steer_idd_peak_ma]]
}

# ---- planted faults (each also printed as a FAULT line for the fault summary, tests/faultlib.tcl)
source [file join $ROOT tests faultlib.tcl]
if {[jobok fault_oh]} {
    lassign [run $TCL tools/check.tcl -results [file join $F steer_res] -views sch -corners typ -rows onehot] rc out
    check fault_short_caught_by_onehot {$rc == 1 && [regexp -line {^onehot\s.*FAIL$} $out]} $out
    lassign [run $TCL tools/check.tcl -results [file join $F steer_res] -views sch -corners typ -rows steer_err] rc out
    check fault_short_caught_by_steer_err {$rc == 1 && [regexp -line {^steer_err\s.*FAIL$} $out]} $out
    set d [glancel::read_results [file join $F steer_res sch steer_onehot.typ.txt]]
    puts [format "  fault b5-b6 shorted (netlist): one-hot errors %d (design 0), steering error %.1f LSB" [dict get $d onehot_errors] [dict get $d steer_error_lsb]]
    lassign [run $TCL tools/check.tcl -results [file join $F steer_res] -views sch -corners typ -rows onehot] rc out
    puts [faults::line decoder_short [expr {$rc == 1 && [regexp -line {^onehot\s.*FAIL$} $out]}] "onehot row (typ)" \
        "one-hot errors [dict get $d onehot_errors] (design 0), steering error [format %.1f [dict get $d steer_error_lsb]] LSB" \
        "steer: outputs b5 and b6 shorted in the netlist"]
}
jobok fault_lvs
if {[jobok fault_lvs_run]} {
    set d [glancel::read_results [file join $F steer_res layout steer_lvs.typ.txt]]
    check fault_short_caught_by_lvs {[dict get $d steer_lvs_match] == 0} "LVS matched the layout with b5 and b6 shorted"
    set why [lindex [regexp -all -inline -line {^# kit LVS.*$} [readf [file join $F steer_res layout steer_lvs.typ.txt]]] 0]
    puts "  fault b5-b6 shorted (layout): [string range $why 2 end]"
    puts [faults::line steer_lvs_short [expr {[dict get $d steer_lvs_match] == 0}] "LVS (steer_lvs_match)" \
        "[string range $why 2 end]" "steer: a Metal2 bar across the b5 and b6 pins (layout copy)"]
}

foreach {k row bench} {sleep steer_sleep steer_onehot leak steer_leak steer_onehot nopd steer_overlap steer_switch slowgate steer_settle steer_switch} {
    if {![jobok fault_$k]} continue
    lassign [run $TCL tools/check.tcl -results [file join $F steer_res_$k] -views sch -corners typ -rows $row] rc out
    check fault_${k}_caught_by_$row {$rc == 1 && [regexp -line "^$row\\s.*FAIL\$" $out]} $out
    set line [lsearch -inline -regexp [split $out \n] "^$row\\s"]
    puts "  fault $k: [string trim $line]"
    set what [dict get {sleep "the dummy's weak pull-down gate on vdd (static path asleep)" leak "row 6's nmos switch gate on vdd (an off switch conducts)" nopd "no pull-down to vtrim in any row" slowgate "the row NOR's pmos 0.3/6 (slow selection)"} $k]
    puts [faults::line steer_$k [expr {$rc == 1 && [regexp -line "^$row\\s.*FAIL\$" $out]}] "$row row (typ)" [regsub -all {\s+} [string trim $line] { }] "steer: $what"]
}
jobok fault_pins
lassign [dict get $res fault_pins_run] rc out
check fault_pins_caught {$rc != 0 && [string match "*pin places*" $out]} "the pin-place check passed a shape above the outputs: $out"
puts "  fault Metal2 above the outputs: [lindex [split [string trim $out] \n] end]"
jobok fault_drc
if {[jobok fault_drc_run]} {
    set d [glancel::read_results [file join $F steer_res_drc layout steer_drc.typ.txt]]
    set why0 [readf [file join $F steer_res_drc layout steer_drc.typ.txt]]
    check fault_m2_width_caught_by_drc {[dict get $d steer_drc_errors] > 0 && [string match "*M2.a*" $why0]} "DRC passed a 0.1 um wide Metal2 line: $why0"
    set why [lindex [regexp -all -inline -line {^# kit DRC.*$} [readf [file join $F steer_res_drc layout steer_drc.typ.txt]]] 0]
    puts "  fault Metal2 width 0.1 um: $why"
    puts [faults::line steer_m2_width [expr {[dict get $d steer_drc_errors] > 0}] "DRC (steer_drc_errors)" [string range $why 2 end] "steer: a Metal2 line 0.1 um wide (layout copy)"]
}

puts [format "  block_steer: %.0f s" [expr {([clock milliseconds]-$T0)/1000.0}]]
exit [expr {$nfail ? 1 : 0}]
