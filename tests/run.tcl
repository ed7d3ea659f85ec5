#!/usr/bin/env tclsh
# Glancel test suite (make test; CI). Each test prints PASS or FAIL with its reason; the last line
# is 'N passed, M failed' and the exit code is non-zero on any failure. Every check that guards a
# figure is run twice: on the design (must pass) and on a planted fault in a copy under
# build/faults (must fail). Sources are never modified.
source [file join [file dirname [info script]] .. tools lib.tcl]
source [file join $glancel::root corners corners.tcl]
source [file join $glancel::root tests faultlib.tcl]
set faultseen {}
set ROOT $glancel::root
set B [file join $ROOT build]
set F [file join $B faults]
file mkdir $F
cd $ROOT

set npass 0; set nfail 0; set T0 [clock milliseconds]; set stages {}
proc ok {name} { global npass; incr npass; puts "PASS $name" }
proc bad {name why} { global nfail; incr nfail; puts "FAIL $name: $why" }
proc check {name cond why} { if {[uplevel 1 [list expr $cond]]} { ok $name } else { bad $name $why } }
# run a command; return {rc stdout stderr}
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
# -only a,b: run only these stages (a stage's inputs from earlier stages must be in build/ already:
# the rfcore stage needs the layout stage's extraction and the tar_cell stage's results); the
# summary then says which stages ran. Without it every stage runs (make test, CI).
set only {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-only"} { set only [split [lindex $argv 1] ,] } elseif {[llength $argv]} {
    puts stderr "error: usage: run.tcl ?-only stage,stage?"; exit 2
}
proc stage {name body} {
    global stages only
    if {[llength $only] && $name ni $only} return
    set t [clock milliseconds]
    uplevel 1 $body
    lappend stages $name [expr {([clock milliseconds]-$t)/1000.0}]
}
set TCL [info nameofexecutable]

# ------------------------------------------------------------------ corners
stage corners {
    check corners/typ  {[corners::get typ] eq {mos mos_tt hbt hbt_typ res res_typ cap cap_typ vdd 3.3 temp 27}} "typ differs from the brief"
    check corners/slow {[corners::get slow] eq {mos mos_ss hbt hbt_wcs res res_wcs cap cap_wcs vdd 3.0 temp 125}} "slow differs from the brief"
    check corners/fast {[corners::get fast] eq {mos mos_ff hbt hbt_bcs res res_bcs cap cap_bcs vdd 3.6 temp -40}} "fast differs from the brief"
    check corners/pvt  {[llength [corners::pvt_names]] == 45} "PVT list is not 5 x 3 x 3"
    check corners/unknown {[catch {corners::get warm} e] && [string match "unknown corner 'warm'*" $e]} "an unknown corner did not raise a clear error"
    check corners/bad_pvt {[catch {corners::get tt_3v4_27}]} "a PVT name with an off-list supply was accepted"
}

# ------------------------------------------------------------------ bad input to the runner
stage bad_input {
    set stale [file join $B results sch tar_cell.warm.txt]
    lassign [run $TCL tools/run_bench.tcl tar_cell warm] rc out
    check runner/unknown_corner {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string match "*unknown corner 'warm'*" $out]} "rc $rc, output: $out"
    check runner/no_result_left {![file exists $stale]} "a result file was left for a failed run"
    lassign [run $TCL tools/run_bench.tcl no_such_bench typ] rc out
    check runner/unknown_bench {$rc != 0 && [string match "*unknown bench*" $out]} "rc $rc: $out"
    lassign [run env PDK_ROOT=/nonexistent $TCL tools/run_bench.tcl tar_cell typ] rc out
    check runner/missing_pdk {$rc != 0 && [string match "*missing PDK*" $out]} "rc $rc: $out"
    # a bench whose ngspice run errors must leave no result, even if an older good one existed
    lassign [run $TCL tools/run_bench.tcl tar_cell typ -dut [file join $ROOT tests cases broken_netlist.spice] -results [file join $F rbad]] rc out
    check runner/ngspice_error {$rc != 0 && ![file exists [file join $F rbad sch tar_cell.typ.txt]]} "rc $rc: $out"
    # missing tool / missing PDK in the Makefile's tool check
    set fb [file join $F fakebin]; file delete -force $fb; file mkdir $fb
    foreach t {magic klayout netgen openvaf xschem tclsh} {
        set p [auto_execok $t]; if {$p ne ""} { file link -symbolic [file join $fb $t] [lindex $p 0] }
    }
    lassign [run env PATH=$fb [lindex [auto_execok make] 0] -s tools] rc out
    check make/missing_tool {$rc != 0 && [string match "*missing: tool 'ngspice'*" $out] && [string match "missing: tool*" [lindex [split $out \n] 0]]} "rc $rc: $out"
    lassign [run env PDK_ROOT=/nonexistent [lindex [auto_execok make] 0] -s tools] rc out
    check make/missing_pdk {$rc != 0 && [string match "*missing: PDK ihp-sg13g2*" $out]} "rc $rc: $out"
    lassign [run [lindex [auto_execok make] 0] -s tools KPY=/nonexistent/python] rc out
    check make/missing_kit_python {$rc != 0 && [string match "*missing: the kit's python*" $out]} "rc $rc: $out"
}

# ------------------------------------------------------------------ checker contract
stage checker {
    set cases [file join $ROOT tests cases checker]
    lassign [run $TCL tools/check.tcl -results [file join $cases good] -rows coff,depth22] rc out
    check checker/good {$rc == 0 && [regexp {check: 3 pass, 0 fail} $out]} "rc $rc: $out"
    foreach {c want pat} {
        bad_limit 1 {coff *slow 1.2*FAIL}
        bad_edge 1 {coff *slow 1,*FAIL}
        bad_missing 1 {coff *slow MISSING*FAIL}
        bad_malformed 2 {*malformed result line*}
        bad_corner 2 {*unknown corner 'warm'*}
        bad_measure 2 {*unknown measure name 'coff_rs_over_sdt'*}
        bad_nan 2 {*not a finite number*}
    } {
        lassign [run $TCL tools/check.tcl -results [file join $cases $c] -rows coff] rc out
        check checker/$c {$rc == $want && [string match *$pat* $out]} "want exit $want and '$pat', got rc $rc: $out"
    }
    # an empty result set is all FAIL (missing), never a pass
    file mkdir [file join $F empty sch]
    lassign [run $TCL tools/check.tcl -results [file join $F empty]] rc out
    check checker/empty_is_fail {$rc == 1 && ![regexp { PASS$} $out]} "rc $rc"
    lassign [run $TCL tools/check.tcl -rows nosuchrow] rc out
    check checker/unknown_row {$rc == 2 && [string match "*unknown spec row*" $out]} "rc $rc: $out"
}

# ------------------------------------------------------------------ leakage grids
stage grids {
    set gd [file join $F grids]; file mkdir $gd
    exec $TCL tests/cases/gen_grids.tcl $gd
    foreach g {grid22 grid1925} n {360 2520} {
        set a [open [file join $ROOT tests cases $g.tsv]]; set ta [read $a]; close $a
        set b [open [file join $gd $g.tsv]]; set tb [read $b]; close $b
        check grids/$g/regenerates {$ta eq $tb} "committed tests/cases/$g.tsv differs from the generator's output"
        set rows [lrange [lmap l [split [string trim $ta] \n] { expr {[string index $l 0] eq "#" ? [continue] : $l} }] 1 end]
        set worst 0
        foreach r $rows {
            lassign [split $r \t] id iso ph re im
            set e [expr {abs(hypot($re,$im) - pow(10,-$iso/20.0))}]
            set worst [expr {max($worst,$e)}]
        }
        check grids/$g/size {[llength $rows] == $n} "[llength $rows] phasors, want $n"
        check grids/$g/magnitude {$worst < 1e-8} "phasor magnitude off by $worst"
    }
}

# ------------------------------------------------------------------ malformed case files and tables
# the cancellation script refuses a malformed leakage grid or Gamma table with one error line,
# exits non-zero and leaves no result behind (tests/cases/cancel/)
stage bad_cases {
    set cc [file join $ROOT tests cases cancel]
    foreach {nm opt pat} [list \
        grid_fields [list -cases [file join $cc bad_grid]]  {*grid22.tsv:5: want 5 tab-separated fields*} \
        grid_number [list -cases [file join $cc bad_value]] {*grid22.tsv:5: not a number*} \
        table_short [list -table [file join $cc short_table.tsv]] {*3 rows, want 8448*} \
        table_nan   [list -table [file join $cc nan_table.tsv]]   {*nan_table.tsv:3: bad row*}] {
        set rd [file join $F cancel_$nm]; file delete -force $rd
        lassign [run $TCL tools/cancel.tcl typ {*}$opt -freq 0 -results $rd] rc out
        check cancel/$nm {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string match $pat $out] && ![file exists [file join $rd sch cancel.typ.txt]]} "rc $rc: $out"
    }
}

# ------------------------------------------------------------------ line ladder generator
proc line_check {res} {
    global ROOT
    source [file join $ROOT spec design.tcl]
    set d [glancel::read_results $res]
    set L [expr {[design::get l_tl_nh_per_m]*1e-9}]; set C [expr {[design::get c_tl_pf_per_m]*1e-12}]
    set len [expr {[design::get n_sections]*[design::get ls_um]*1e-6}]
    set z [expr {sqrt($L/$C)}]; set t [expr {$len*sqrt($L*$C)*1e12}]
    set ez [expr {abs([dict get $d line_z0_ohm]/$z - 1)}]
    set et [expr {abs([dict get $d line_delay_ps]/$t - 1)}]
    return [list [expr {$ez < 0.02 && $et < 0.02}] [format "Z %.2f vs %.2f Ohm, delay %.3f vs %.3f ps" [dict get $d line_z0_ohm] $z [dict get $d line_delay_ps] $t]]
}
stage line {
    exec $TCL tools/gen_line.tcl -lead_in 0 -lead_end 0 -stub_ff 0 -stub_rf_ff 0 -stub_nt_ff 0 -o [file join $B gen line31_bare.spice]
    lassign [run $TCL tools/run_bench.tcl line_ladder typ] rc out
    lassign [line_check [file join $B results sch line_ladder.typ.txt]] good why
    check line/ladder_matches_per_metre {$rc == 0 && $good} "$out $why"
    # planted: a ladder written with C' 20 % high must fail the same check
    set fl [file join $F line31_c20.spice]
    exec $TCL tools/gen_line.tcl -c 162 -lead_in 0 -lead_end 0 -stub_ff 0 -stub_rf_ff 0 -stub_nt_ff 0 -o $fl
    lassign [run $TCL tools/run_bench.tcl line_ladder typ -dut $fl -results [file join $F rline]] rc out
    lassign [line_check [file join $F rline sch line_ladder.typ.txt]] good why
    check line/fault_c_high_caught {$rc == 0 && !$good} "planted C' +20 % passed: $why"
    lassign [run $TCL tools/gen_line.tcl -n 0] rc out
    check line/bad_input {$rc != 0 && [string match "*positive*" $out]} "rc $rc: $out"
}

# ------------------------------------------------------------------ TAR cell and the C_off row
stage tar_cell {
    foreach c {typ slow fast} {
        lassign [run $TCL tools/run_bench.tcl tar_cell $c] rc out
        check tar_cell/run_$c {$rc == 0} $out
    }
    lassign [run $TCL tools/check.tcl -rows coff -views sch] rc out
    check tar_cell/coff_row_passes {$rc == 0} $out
    # planted: the reverse-saturated cell flipped to the standard connection (copy in build/faults)
    set src [open [file join $ROOT cells tar tar.spice]]; set t [read $src]; close $src
    set flip [string map {".subckt tar_unit rf b vtrim gnd\nXQ1 gnd b rf gnd" ".subckt tar_unit rf b vtrim gnd\nXQ1 rf b gnd gnd"} $t]
    check tar_cell/fault_applied {$flip ne $t} "fault pattern not found in cells/tar/tar.spice"
    set ff [file join $F tar_flipped.spice]; set fh [open $ff w]; puts -nonewline $fh $flip; close $fh
    set fr [file join $F rtar]; file delete -force $fr
    foreach c {typ slow fast} { run $TCL tools/run_bench.tcl tar_cell $c -dut $ff -results $fr }
    lassign [run $TCL tools/check.tcl -results $fr -rows coff -views sch] rc out
    check tar_cell/fault_flipped_caught {$rc == 1 && [string match "*coff*FAIL*" $out]} "flipped cell passed the C_off check: $out"
}

# ------------------------------------------------------------------ hand analysis vs the paper
proc hand_figs {args} {
    global TCL
    lassign [run $TCL hand/hand.tcl {*}$args] rc out
    if {$rc} { return [list rc $rc] }
    set d [dict create rc 0]
    foreach l [split $out \n] { if {[regexp {^HAND (\S+) = (\S+)$} $l -> k v]} { dict set d $k $v } }
    return $d
}
# the paper's figures the hand analysis must reproduce (tolerance), or the check it confirms
set PAPER {
    ctar_at_17um_ff        {2.0   0.06}
    span_paper_527um_deg   {294   0.01}
    eq8_da                 {0.006 0.02}
    depth_32equal_db       {20.0  0.02}
    noise_off_pv           {450   0.02}
    lambda_e_um            {1292  0.01}
}
proc hand_vs_paper {d} {
    global PAPER
    set bad {}
    dict for {k pv} $PAPER {
        lassign $pv p tol
        if {![dict exists $d $k]} { lappend bad "$k missing"; continue }
        if {abs([dict get $d $k]/$p - 1) > $tol} { lappend bad "$k = [dict get $d $k] (paper $p)" }
    }
    return $bad
}
stage hand {
    set d [hand_figs]
    check hand/runs {[dict get $d rc] == 0} "hand.tcl failed"
    set bad [hand_vs_paper $d]
    check hand/reproduces_paper {![llength $bad]} [join $bad "; "]
    check hand/noise_on_below_off {[dict get $d noise_on_pv] < [dict get $d noise_off_pv]} "on [dict get $d noise_on_pv] off [dict get $d noise_off_pv]"
    check hand/trim_holds_20db {min([dict get $d trimrec_depth_typ_db],[dict get $d trimrec_depth_slow_db],[dict get $d trimrec_depth_fast_db]) >= 20.0} \
        "trimmed worst depth (recommended l_s) below 20 dB"
    check hand/plain_fails_at_extremes {min([dict get $d plain_depth_slow_db],[dict get $d plain_depth_fast_db]) < 20.0} \
        "the untrimmed design should not hold 20 dB at both extremes"
    check hand/power_budget {max([dict get $d power_budget_typ_mw],[dict get $d power_budget_slow_mw],[dict get $d power_budget_fast_mw]) <= 4.0} "power budget over 4 mW"
    check hand/m255_reaches_far_cell {min([dict get $d gamma_m255_typ],[dict get $d gamma_m255_slow],[dict get $d gamma_m255_fast]) >= [dict get $d gamma_need_far22]} "|Gamma| at M=255 short of the far cell's need"
    # planted: line inductance 10 % high in a copy of design.tcl -> the paper figures move
    set fh [open [file join $ROOT spec design.tcl]]; set t [read $fh]; close $fh
    set t2 [regsub {l_tl_nh_per_m\s+645.0} $t {l_tl_nh_per_m 710.0}]
    set fd [file join $F design_l10.tcl]; set fh [open $fd w]; puts -nonewline $fh $t2; close $fh
    set d2 [hand_figs -design $fd]
    check hand/fault_applied {$t2 ne $t} "fault pattern not found in spec/design.tcl"
    check hand/fault_l_high_caught {[dict get $d2 rc] == 0 && [llength [hand_vs_paper $d2]] > 0} "a 10 % L' error was not caught"
}

# ------------------------------------------------------------------ RF core (issue 3)
# run several commands at once (at most two: CI has two cores); a new one starts as soon as any
# ends; return {cmd rc output} triples in the order of cmds
proc run_parallel {cmds {n 2}} {
    global rp
    array unset rp
    set rp(queue) [lmap c $cmds { list [incr i] $c }]; set rp(running) 0; set rp(done) 0
    proc rp_start {} {
        global rp
        while {$rp(running) < $rp(n) && [llength $rp(queue)]} {
            set rp(queue) [lassign $rp(queue) job]
            lassign $job i c
            set fh [open "|$c 2>@1" r]; fconfigure $fh -blocking 0
            set rp(txt,$i) ""; set rp(cmd,$i) $c
            fileevent $fh readable [list rp_read $fh $i]
            incr rp(running)
        }
    }
    proc rp_read {fh i} {
        global rp
        append rp(txt,$i) [read $fh]
        if {![eof $fh]} return
        fconfigure $fh -blocking 1
        set rp(rc,$i) [catch {close $fh}]
        incr rp(running) -1; incr rp(done)
        rp_start
    }
    set rp(n) $n
    rp_start
    while {$rp(done) < [llength $cmds]} { vwait rp(done) }
    set out {}
    for {set i 1} {$i <= [llength $cmds]} {incr i} { lappend out [list $rp(cmd,$i) $rp(rc,$i) $rp(txt,$i)] }
    return $out
}
source [file join $ROOT tests known_failures.tcl]
# hold rows against the table per view and corner; known failures are XFAIL, a known failure that
# passes is a FAIL (the list must be current)
proc spec_rows {rows views corners resdir tag} {
    global TCL known_failures
    foreach v $views {
        foreach c $corners {
            lassign [run $TCL tools/check.tcl -results $resdir -views $v -corners $c -rows [join $rows ,]] rc out
            if {$rc == 2} { bad $tag/$v/$c "checker error: $out"; continue }
            foreach line [split $out \n] {
                if {![regexp {^(\S+)\s.*\s(PASS|FAIL)$} $line -> row verdict] || $row eq "row"} continue
                set key [list $row $v $c]
                set known [dict exists $known_failures $key]
                if {$verdict eq "PASS" && !$known} { ok $tag/$row/$v/$c }
                if {$verdict eq "FAIL" && $known} { ok "$tag/$row/$v/$c (XFAIL: known, tests/known_failures.tcl)" ; puts "  XFAIL $row $v $c: [string trim $line]" }
                if {$verdict eq "FAIL" && !$known} { bad $tag/$row/$v/$c [string trim $line] }
                if {$verdict eq "PASS" && $known} { bad $tag/$row/$v/$c "listed as a known failure but passes: update tests/known_failures.tcl" }
            }
        }
    }
}
set RFROWS {depth22 coverage phase_mono coff noise node_uniform gamma_model}
stage layout {
    lassign [run [lindex [auto_execok make] 0] -s layout drc lvs pex] rc out
    check layout/flow_runs {$rc == 0} $out
    lassign [run $TCL tools/check.tcl -views layout -rows drc_tar,lvs_tar,drc_rfcore,lvs_rfcore] rc out
    check layout/drc_lvs_rows_pass {$rc == 0} $out
    lassign [run $TCL tests/layout.tcl] rc out
    foreach l [split [string trim $out] \n] {
        if {[regexp {^PASS (.*)$} $l -> n]} { ok layout/$n } elseif {[regexp {^FAIL (.*)$} $l -> n]} { bad layout/$n "" } else { puts "  $l" }
    }
    check layout/tests_exit {$rc == 0} "tests/layout.tcl exit $rc"
    lappend faultseen {*}[faults::parse $out]
}
# The RF core in its CI form (tools/rfcore.tcl -ci 1; the full form with the 57..64 GHz sweep and
# the calibration search is make rfcore / make signoff): the calibration (trim, termination code)
# from each committed table's header, the line bench at that trim code and 59..61 GHz only, the
# 60 GHz table rebuilt into build/ and compared number by number with the committed one (1e-5),
# and the same spec rows as the full form on the results.
stage rfcore {
    # one ngspice thread per job: two jobs at once on two cores (tools/run_bench.tcl)
    set oldthreads [array get env GLANCEL_NGSPICE_THREADS]
    set env(GLANCEL_NGSPICE_THREADS) 1
    set cmds {}
    foreach v {sch pex} { foreach c {typ slow fast} { lappend cmds [list $TCL tools/rfcore.tcl $c -view $v -ci 1] } }
    foreach r [run_parallel $cmds] {
        lassign $r c rc txt
        check rfcore/run_[lindex $c 2]_[lindex $c 4] {$rc == 0} $txt
    }
    spec_rows $RFROWS {sch pex} {typ slow fast} [file join $B results] rfcore
    # the committed Gamma tables are what the flow writes now: nothing in views/gamma differs from
    # git, and the table rebuilt at each committed calibration matches it number by number
    lassign [run git status --porcelain -- views/gamma] rc out
    set why {}
    if {$rc != 0 || [string trim $out] ne ""} { lappend why "views/gamma differs from the committed tables (or is not committed): $out" }
    foreach v {sch pex} {
        foreach c {typ slow fast} {
            set ref [file join views gamma [expr {$v eq "pex" ? "pex_" : ""}]$c.tsv]
            lassign [run $TCL tools/gamma_cmp.tcl [file join $B gamma $v ci_$c.tsv] $ref -tol 1e-5] rc out
            puts "  $v/$c: [regsub {^FAIL } [string trim $out] {}]"
            if {$rc != 0} { lappend why "$v/$c: [string trim $out]" }
        }
    }
    check rfcore/views_current {![llength $why]} [join $why "; "]
    # the comparison catches a change of 2 x its tolerance at one (M,P) (a copy of the committed table)
    set fh [open [file join $ROOT views gamma typ.tsv]]; set t [read $fh]; close $fh
    set t2 [regsub -line {^96\t10\t(\S+)\t} $t "96\t10\t[format %.6f [expr {[lindex [regexp -inline -line {^96\t10\t(\S+)\t} $t] 1] + 2e-5}]]\t"]
    set ft [file join $F gamma_typ_moved.tsv]; set fh [open $ft w]; puts -nonewline $fh $t2; close $fh
    lassign [run $TCL tools/gamma_cmp.tcl [file join views gamma typ.tsv] $ft -tol 1e-5] rc out
    check rfcore/table_compare_catches_change {$t2 ne $t && $rc == 1 && [string match "*differs: largest difference 0.00002* at (M,P) = (96,10)" [string trim $out]]} "rc $rc: $out"
    # bad input to the CI form: one error line, non-zero exit, before any bench runs
    set nh [file join $F gamma_typ_noheader.tsv]
    set fh [open $nh w]; puts -nonewline $fh [join [lrange [split $t \n] 1 end] \n]; close $fh
    lassign [run $TCL tools/rfcore.tcl typ -ci 1 -table $nh] rc out
    check rfcore/ci_bad_table/no_header {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string match "*no calibration in the header*" $out]} "rc $rc: $out"
    lassign [run $TCL tools/rfcore.tcl typ -ci 1 -table [file join views gamma slow.tsv]] rc out
    check rfcore/ci_bad_table/wrong_corner {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string match "*table of corner slow, view sch, not typ, sch*" $out]} "rc $rc: $out"
    # planted: one cell flipped to the standard connection (tests/fault_rfcore.tcl, CI form)
    lassign [run $TCL tests/fault_rfcore.tcl] rc out
    foreach l [split [string trim $out] \n] {
        if {[regexp {^PASS (.*)$} $l -> n]} { ok rfcore/$n } elseif {[regexp {^FAIL (.*)$} $l -> n]} { bad rfcore/$n "" } else { puts "  $l" }
    }
    check rfcore/fault_script_exit {$rc == 0} "tests/fault_rfcore.tcl exit $rc"
    lappend faultseen {*}[faults::parse $out]
    unset env(GLANCEL_NGSPICE_THREADS); array set env $oldthreads
}

# ------------------------------------------------------------------ blocks' own test scripts
# tests/block_<name>.tcl: each prints 'PASS name' / 'FAIL name: why' lines (other lines are shown)
# and exits non-zero on a failure; a script that prints no PASS line at all is itself a failure.
foreach script [lsort [glob -nocomplain [file join $ROOT tests block_*.tcl]]] {
    set nm [file rootname [file tail $script]]
    stage $nm {
        lassign [run $TCL $script] rc out
        set seen 0
        foreach l [split [string trim $out] \n] {
            if {[regexp {^PASS (.*)$} $l -> n]} { ok $nm/$n; incr seen } elseif {[regexp {^FAIL (.*)$} $l -> n]} { bad $nm/$n "" } else { puts "  $l" }
        }
        check $nm/exit {$rc == 0 && $seen > 0} "exit $rc, $seen PASS lines"
        lappend faultseen {*}[faults::parse $out]
    }
}

# ------------------------------------------------------------------ spec table
stage spec {
    lassign [run $TCL tools/spec_print.tcl] rc out
    set n [regexp -all -line {^\S+\s+brief: } $out]
    check spec/prints {$rc == 0} $out
    source [file join $ROOT spec spec.tcl]
    set rows [dict keys $spec::rows]
    set need {depth22 wake sleep noise dnl monotonic coverage phase_mono coff power area}
    check spec/brief_rows_present {[llength [lmap r $need { expr {$r in $rows ? [continue] : $r} }]] == 0} "rows missing from the table"
    set nofig {}
    dict for {id r} [spec::all_rows] {
        foreach k {brief brief_fig paper_fig measure op limit unit corners views owner reason} {
            if {![dict exists $r $k]} { lappend nofig "$id.$k" }
        }
        if {[catch {spec::measure_known [dict get $r measure]}]} { lappend nofig "$id measure unregistered" }
    }
    check spec/rows_complete {![llength $nofig]} [join $nofig ", "]
    check spec/coverage_limit_from_hand {abs([dict get [spec::row coverage] limit] - 2*asin(0.1)*180/acos(-1)) < 0.02} "coverage limit does not follow 2 asin(0.1)"
}

# ------------------------------------------------------------------ planted faults (issue 7)
# every fault the sign-off gate requires must have been planted by some stage above and caught
stage faults {
    set nb [faults::summary $faultseen]
    check faults/all_required_caught {$nb == 0} "$nb planted fault(s) escaped or never planted (see the list above)"
}

# ------------------------------------------------------------------ summary
puts "\nstage times (s):"
foreach {s t} $stages { puts [format "  %-12s %6.1f" $s $t] }
puts [format "  %-12s %6.1f" total [expr {([clock milliseconds]-$T0)/1000.0}]]
if {[llength $only]} {
    foreach o $only { if {![dict exists $stages $o]} { bad run/only "no stage '$o'" } }
    puts "(only the stages [join $only {, }] ran: -only)"
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
