#!/usr/bin/env tclsh
# Tuner-level Gamma tables (tools/tuner_gamma.tcl, make tuner-gamma), short form for CI: run by
# tests/run.tcl (make test) and make tuner-gamma-test. Prints 'PASS name' / 'FAIL name: why'; exits 1
# on any failure. What it holds, on the committed schematic tables views/gamma/tuner_<corner>.tsv:
#  - the table against the whole tuner (benches/tuner_direct.spice: real bias core, steering column,
#    RF core on the ladder) at two (M,P) per corner, typ/slow/fast, at the table's own calibration
#    codes (row tuner_gamma_valid, |dGamma| <= 0.005)
#  - cancellation depth over the 22 dB grid (tools/cancel.tcl on the table, row depth22) and the phase
#    coverage read from the table (widest gap incl. wrap-around over M = 48, 64, 96, 128; steps
#    monotonic: rows coverage, phase_mono)
#  - planted faults, in copies under build/faults/gamma (sources untouched):
#      a steering output left floating (row 8's isolation resistor cut from b8): the direct check
#        at P = 8 must fail;
#      the DAC law scaled by 0.8 (the bias core's gate-line diode PD 1.25 x wider):
#        the direct check must fail;
#      one phase state of the table duplicated onto its neighbour (P = 16 copied into P = 17): the
#        coverage check must fail.
# At most two simulations at once (CI has two cores). Prints its run time.
source [file join [file dirname [info script]] .. tools lib.tcl]
source [file join $glancel::root tests faultlib.tcl]
set ROOT $glancel::root
cd $ROOT
set B [file join $ROOT build]
set F [file join $B faults gamma]
set RES [file join $B results_gamma_test]
set TCL [info nameofexecutable]
set T0 [clock milliseconds]
set nfail 0
proc ok {n} { puts "PASS $n" }
proc bad {n why} { global nfail; incr nfail; puts "FAIL $n: [string map {\n { | }} $why]" }
proc check {n cond why} { if {[uplevel 1 [list expr $cond]]} { ok $n } else { bad $n $why } }
file delete -force $F $RES
file mkdir $F $RES
set CORNERS {typ slow fast}
source [file join $ROOT spec spec.tcl]
set LIMIT_VALID [dict get [spec::row tuner_gamma_valid] limit]
# the validation pairs: one in the 22 dB grid's range near the middle of the line, one at full scale
set PAIRS {96 8 255 24}

# ---------------------------------------------------------------- tables
proc read_table {file} {
    set fh [open $file]; gets $fh hdr
    set d [dict create]
    while {[gets $fh l] >= 0} { if {[regexp {^(\d+)\t(\d+)\t(\S+)\t(\S+)$} $l -> m p re im]} { dict set d $m,$p [list $re $im] } }
    close $fh
    if {![regexp {trim code (\d+), termination code (\d+)} $hdr -> k c]} { error "$file: no calibration codes in the header" }
    return [list $d $k $c]
}
# widest phase gap (deg) and wrong-sign steps of Delta(M,P) = Gamma(M,P) - Gamma(0,0), over M
proc coverage {tab} {
    set gap 0; set nm 0
    lassign [dict get $tab 0,0] r0 i0
    foreach m {48 64 96 128} {
        set sum 0
        for {set p 1} {$p <= 32} {incr p} { lassign [dict get $tab $m,$p] r i; set ph($p) [expr {atan2($i-$i0,$r-$r0)*180/acos(-1)}] }
        for {set p 1} {$p < 32} {incr p} {
            set d [expr {$ph($p) - $ph([expr {$p+1}])}]
            while {$d <= -180} { set d [expr {$d+360}] }
            while {$d > 180} { set d [expr {$d-360}] }
            if {$d <= 0} { incr nm }
            set sum [expr {$sum + $d}]
            set gap [expr {max($gap, abs($d))}]
        }
        set gap [expr {max($gap, 360.0 - $sum)}]
    }
    list $gap $nm
}
set tabs [dict create]
foreach c $CORNERS {
    set f [file join $ROOT views gamma tuner_$c.tsv]
    if {![file exists $f] || [catch {read_table $f} t]} { bad table/$c "no readable table $f"; continue }
    dict set tabs $c $t
    ok table/$c
}

# ---------------------------------------------------------------- faulted copies
file copy -force [file join $ROOT cells steer steer.spice] [file join $F steer_b8open.spice]
set fh [open [file join $F steer_b8open.spice]]; set t [read $fh]; close $fh
set n [regsub {(?m)^XR8 na3 nb1 isel b8 vtrim vdd gnd steer_row$} $t {XR8 na3 nb1 isel b8_cut vtrim vdd gnd steer_row} t]
if {$n != 1} { bad fault/steer_open "could not plant (row 8 not found)" }
glancel::write_atomic [file join $F steer_b8open.spice] $t
set fh [open [file join $ROOT cells bias bias.spice]]; set t [read $fh]; close $fh
# the gate-line diode PD made 1.25 x wider (width and fingers): every unit source 0.8 x
set n 0
if {[regexp {(?m)^XPD pgd pgd vdd vdd sg13_hv_pmos w=([0-9.]+)u l=(\S+) ng=([0-9]+)$} $t all w l ng] && ($ng*5) % 4 == 0} {
    set n [regsub {(?m)^XPD pgd pgd vdd vdd sg13_hv_pmos w=[0-9.]+u l=\S+ ng=[0-9]+$} $t "XPD pgd pgd vdd vdd sg13_hv_pmos w=[expr {$w*1.25}]u l=$l ng=[expr {$ng*5/4}]" t]
}
if {$n != 1} { bad fault/law08 "could not plant (gate-line diode not found)" }
glancel::write_atomic [file join $F bias_law08.spice] $t

# ---------------------------------------------------------------- direct runs (two at once)
set gen [file join $B gen line31.spice]
if {[catch {exec $TCL tools/gen_line.tcl -o $gen} e]} { bad line "$e" }
proc duts {steer bias} {
    global ROOT gen
    list -dut [file join $ROOT cells tar tar.spice] -dut [file join $ROOT cells rfcore rfcore.spice] -dut $gen \
        -dut $steer -dut $bias -dut [file join $ROOT cells tuner tuner.spice]
}
set steer0 [file join $ROOT cells steer steer.spice]
set bias0 [file join $ROOT cells bias bias.spice]
set jobs {}
foreach c [dict keys $tabs] {
    lassign [dict get $tabs $c] tab k cc
    set ps {}; set i 1
    foreach {m p} $PAIRS { lappend ps -param vm$i=$m -param vp$i=$p; incr i }
    lappend jobs [list $c [list $TCL tools/run_bench.tcl tuner_direct $c -results $RES -tag $c {*}[duts $steer0 $bias0] \
        -param tcode=$k -param ccode=$cc -param npair=[expr {$i-1}] {*}$ps]]
}
if {[dict exists $tabs typ]} {
    lassign [dict get $tabs typ] tab k cc
    lappend jobs [list f_open [list $TCL tools/run_bench.tcl tuner_direct typ -results $RES -tag fopen \
        {*}[duts [file join $F steer_b8open.spice] $bias0] -param tcode=$k -param ccode=$cc -param npair=1 -param vm1=96 -param vp1=8]]
    lappend jobs [list f_law [list $TCL tools/run_bench.tcl tuner_direct typ -results $RES -tag flaw \
        {*}[duts $steer0 [file join $F bias_law08.spice]] -param tcode=$k -param ccode=$cc -param npair=1 -param vm1=255 -param vp1=24]]
}
# a small pool: two at once (GAMMA_JOBS=1 for one)
set NJ 2
if {[info exists env(GAMMA_JOBS)] && $env(GAMMA_JOBS) in {1 2}} { set NJ $env(GAMMA_JOBS) }
set pending $jobs; set running {}; array set OUT {}; array set NAME {}; array set RC {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < $NJ} {
        lassign [lindex $pending 0] name cmd; set pending [lrange $pending 1 end]
        set fh [open "|$cmd 2>@1" r]; fconfigure $fh -blocking 0
        set NAME($fh) $name; set OUT($fh) ""; lappend running $fh
    }
    after 250
    set still {}
    foreach fh $running {
        append OUT($fh) [read $fh]
        if {[eof $fh]} {
            fconfigure $fh -blocking 1
            set RC($NAME($fh)) [catch {close $fh}]
            puts -nonewline $OUT($fh)
        } else { lappend still $fh }
    }
    set running $still
}
# the largest |table - direct| at 60 GHz of one direct run
proc verr {tab tag corner} {
    global RES
    set f [file join $RES sch tuner_direct-$tag.$corner.dat]
    if {![file exists $f]} { return -1 }
    set fh [open $f]; set w 0; set n 0
    while {[gets $fh l] >= 0} {
        lassign $l t m p fq re im
        if {$t ne "tuner" || round($fq) != 60} continue
        lassign [dict get $tab [expr {int($m)}],[expr {int($p)}]] tr ti
        set w [expr {max($w, hypot($re-$tr, $im-$ti))}]; incr n
    }
    close $fh
    expr {$n ? $w : -1}
}
foreach c [dict keys $tabs] {
    lassign [dict get $tabs $c] tab k cc
    set e [verr $tab $c $c]
    check valid/$c {$e >= 0 && $e <= $LIMIT_VALID} "max |table - direct| = $e (limit $LIMIT_VALID; -1: the direct run failed)"
    puts [format "  %s: table vs whole tuner at (M,P) = %s: max |dGamma| = %.5f" $c $PAIRS $e]
    # result for the checker (row tuner_gamma_valid)
    if {$e >= 0} { glancel::write_atomic [file join $RES sch tuner_gamma.$c.txt] "# tests/block_gamma.tcl\ntuner_valid_err = [format %.6f $e]\n" }
}
if {[dict exists $tabs typ]} {
    lassign [dict get $tabs typ] tab k cc
    set e [verr $tab fopen typ]
    set caught [expr {$e < 0 || $e > $LIMIT_VALID}]
    check fault/steer_open {$caught} "output 8 floating and the direct check still agrees ($e)"
    set fig [expr {$e < 0 ? "no agreement: the whole tuner has no DC operating point (the steered current has no path)" : "max |dGamma| $e at (96, 8)"}]
    puts [faults::line gamma_steer_open $caught "tuner_gamma_valid (table vs whole tuner)" $fig "steering output 8 left floating (copy of cells/steer/steer.spice)"]
    set e [verr $tab flaw typ]
    set caught [expr {$e < 0 || $e > $LIMIT_VALID}]
    check fault/law08 {$caught} "law scaled 0.8 and the direct check still agrees ($e)"
    puts [faults::line gamma_law08 $caught "tuner_gamma_valid (table vs whole tuner)" "max |dGamma| $e at (255, 24)" "DAC law scaled 0.8 (gate-line diode 1.25 x wider, copy of cells/bias/bias.spice)"]
}

# ---------------------------------------------------------------- use cases on the tables
# per row and corner against the spec limits (spec/spec.tcl); rows listed in tests/known_failures.tcl
# (known_failures_tuner, with their reasons) are XFAIL, and a listed row that passes is a failure
source [file join $ROOT tests known_failures.tcl]
proc hold {row corner value} {
    global known_failures_tuner
    set r [spec::row $row]
    set lim [dict get $r limit]; set op [dict get $r op]
    set pass [expr "\$value $op \$lim"]
    set key [list $row sch $corner]
    set known [dict exists $known_failures_tuner $key]
    set txt "[dict get $r measure] = $value ($op $lim)"
    if {$pass && !$known} { ok $row/$corner }
    if {!$pass && $known} { ok "$row/$corner (XFAIL: known, tests/known_failures.tcl)"; puts "  XFAIL $row sch $corner: $txt" }
    if {!$pass && !$known} { bad $row/$corner $txt }
    if {$pass && $known} { bad $row/$corner "listed as a known failure but passes ($txt): update tests/known_failures.tcl" }
}
foreach c [dict keys $tabs] {
    lassign [dict get $tabs $c] tab k cc
    lassign [coverage $tab] gap nm
    puts [format "  %s: widest phase gap %.2f deg, wrong-sign steps %d" $c $gap $nm]
    hold coverage $c [format %.4f $gap]
    hold phase_mono $c $nm
    set tf [file join $ROOT views gamma tuner_$c.tsv]
    if {[catch {exec $TCL tools/cancel.tcl $c -view sch -table $tf -results $RES -freq 0 2>@1} out]} { bad cancel/$c $out; continue }
    puts "  $out"
    set d [glancel::read_results [file join $RES sch cancel.$c.txt]]
    hold depth22 $c [dict get $d depth22_worst_db]
}
# planted: phase state 16 duplicated onto 17 in a copy of the typ table: the coverage check must fail
if {[dict exists $tabs typ]} {
    lassign [dict get $tabs typ] tab k cc
    for {set m 0} {$m < 256} {incr m} { dict set tab $m,17 [dict get $tab $m,16] }
    lassign [coverage $tab] gap nm
    set caught [expr {$gap > 11.46 || $nm > 0}]
    check fault/state_dup {$caught} "a duplicated phase state passed the coverage check (gap $gap, wrong-sign steps $nm)"
    puts [faults::line gamma_state_dup $caught "coverage/phase_mono (table)" "widest gap [format %.2f $gap] deg, $nm wrong-sign steps" "phase state 16 copied onto 17 (copy of views/gamma/tuner_typ.tsv)"]
}
puts [format "block_gamma: %d failed, %.0f s" $nfail [expr {([clock milliseconds]-$T0)/1000.0}]]
exit [expr {$nfail ? 1 : 0}]
