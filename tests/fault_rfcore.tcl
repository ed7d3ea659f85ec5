#!/usr/bin/env tclsh
# Planted fault of the RF core (issues 3 and 7): one TAR unit (unit 10) flipped to the standard
# connection, in a copy under build/faults (the sources are never touched). It must fail the
# capacitance check (node_uniform) and the phase-step check (coverage/phase_mono). Held at slow,
# where the design's phase margin is thinnest (at typ the trim absorbs one flipped cell).
# Run in the CI form (tools/rfcore.tcl -ci 1 -calib term): the trim code from the committed slow
# table (code 0: at slow the trim sits at its floor, and a flipped cell only adds capacitance, so
# the full calibration search stays there), the termination code re-picked at that trim as the
# calibration would for the faulty line, the line bench at that one code at 60 GHz. The figures
# each check holds are printed beside the design's (build/results/sch/*.slow.txt, from the CI
# runs of make test). The faulty table also differs from the committed one (printed).
# Prints 'PASS name' / 'FAIL name: why' and one FAULT line per check (tests/faultlib.tcl).
source [file join [file dirname [info script]] .. tools lib.tcl]
source [file join [file dirname [info script]] faultlib.tcl]
set R $glancel::root
set F [file join $R build faults rfcore]
file delete -force $F; file mkdir $F
set TCL [info nameofexecutable]
set fails 0
proc pass {n} { puts "PASS $n" }
proc fail {n why} { global fails; incr fails; puts "FAIL $n: [string map {\n { }} $why]" }
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        regsub {\n?child process exited abnormally$} $out {} out
        return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}] $out]
    }
    return [list 0 $out]
}
proc fig {dir bench key fmt} {
    set f [file join $dir sch $bench.slow.txt]
    if {[catch {glancel::read_results $f} d] || ![dict exists $d $key]} { return ? }
    format $fmt [dict get $d $key]
}
# the design's figure (the CI run of make test or make rfcore), for comparison
set DR [file join $R build results]

set fc [file join $F rfcore_flip10.spice]
set fh [open [file join $R cells rfcore rfcore.spice]]; set t [read $fh]; close $fh
set t2 [string map {"XT10 n10 b10 vtrim gnd tar_unit\n" "XT10 n10 b10 vtrim gnd tar_unit_std\n"} $t]
if {$t2 eq $t} { fail fault_applied "pattern for unit 10 not found in cells/rfcore/rfcore.spice"; exit 1 }
pass fault_applied
set fh [open $fc w]; puts -nonewline $fh $t2; close $fh
set fr [file join $F res]
lassign [run $TCL [file join $R tools rfcore.tcl] slow -cells $fc -results $fr -ci 1 -calib term] rc out
# exit 3: every step ran and the faulty table differs from the committed one (expected here)
if {$rc ni {0 3}} { fail fault_flow_runs $out; exit 1 }
pass fault_flow_runs
foreach l [split $out \n] {
    if {[regexp {^(rfcore -ci 1|gamma slow)} $l]} { puts "  [regsub {\s+\(\d+ s\)$} $l {}]" }
    if {[regexp {^(FAIL )?gamma_cmp (.*)$} $l -> - rest]} { puts "  faulty table vs committed: $rest" }
}
lassign [run $TCL [file join $R tools check.tcl] -results $fr -views sch -corners slow -rows node_uniform] rc out
set c1 [expr {$rc == 1 && [string match "*node_uniform*FAIL*" $out] && ![string match *MISSING* $out]}]
if {$c1} { pass fault_flip_caught_by_capacitance } else { fail fault_flip_caught_by_capacitance $out }
puts [faults::line tar_flip_coff $c1 "node_uniform row (slow)" \
    "node C spread [fig $fr rf_nodes node_coff_spread_pct %.1f] % (design [fig $DR rf_nodes node_coff_spread_pct %.2g] %, limit 5)" "rfcore: unit 10 flipped to the standard connection"]
lassign [run $TCL [file join $R tools check.tcl] -results $fr -views sch -corners slow -rows coverage,phase_mono] rc out
set c2 [expr {$rc == 1 && [string match "*FAIL*" $out] && ![string match *MISSING* $out]}]
if {$c2} { pass fault_flip_caught_by_phase_steps } else { fail fault_flip_caught_by_phase_steps $out }
puts [faults::line tar_flip_phase $c2 "coverage/phase_mono rows (slow)" \
    "widest phase gap [fig $fr coverage phase_max_gap_deg %.2f] deg (design [fig $DR coverage phase_max_gap_deg %.2f], limit 11.46), wrong-sign steps [fig $fr coverage phase_nonmono_steps %.0f] (design [fig $DR coverage phase_nonmono_steps %.0f], limit 0)" \
    "rfcore: unit 10 flipped to the standard connection"]
exit [expr {$fails ? 1 : 0}]
