#!/usr/bin/env tclsh
# Hand-over views (issue 8): the Verilog-A one-port. Prints 'PASS name' / 'FAIL name: why'.
#  - the committed views/va/glancel_tuner.va is what tools/gen_va.tcl writes from the committed
#    extracted table (views/gamma/pex_typ.tsv)
#  - compiled with OpenVAF and simulated in ngspice it meets the va_model row (< 0.005 at every
#    (M,P)), held by tools/check.tcl
#  - planted: a model generated from another corner's table (slow), held against the typ table,
#    must fail the same row; a malformed table must stop the generator with one clear line
#  - xschem symbols current and checked; a symbol with two pins swapped fails
#  - LEF: the committed views/lef/rfcore.lef is what tools/gen_lef.tcl (Magic) writes from the RF
#    core's GDS, and tools/lef_check.tcl holds it (size = GDS bbox, every port a pin, obstructions);
#    planted: a pin label dropped from a GDS copy (no pin b7) and a LEF copy with its SIZE off by
#    one grid step must each fail; the datasheet and the sign-off report stop or fail on a
#    missing result
set t0 [clock milliseconds]
source [file join [file dirname [info script]] .. tools lib.tcl]
set R $glancel::root
set F [file join $R build faults views]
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
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# 1. the committed view is current
set va [file join $F glancel_tuner.va]
lassign [run $TCL [file join $R tools gen_va.tcl] -out $va -fit [file join $F sch fit.typ.txt]] rc out
if {$rc == 0 && [slurp $va] eq [slurp [file join $R views va glancel_tuner.va]]} { pass va_view_current } else {
    fail va_view_current "views/va/glancel_tuner.va differs from what tools/gen_va.tcl writes (rc $rc: $out)" }

# 2. the model against the table, through the checker
set res [file join $F good]
lassign [run $TCL [file join $R tools va_check.tcl] -va $va -results $res] rc out
puts "  $out"
lassign [run $TCL [file join $R tools check.tcl] -results $res -rows va_model -views sch -corners typ] rc2 out2
if {$rc == 0 && $rc2 == 0} { pass va_model_meets_row } else { fail va_model_meets_row "rc $rc/$rc2: $out $out2" }

# 3. planted: the slow corner's model held against the typ table
set bad [file join $F slow_model.va]
lassign [run $TCL [file join $R tools gen_va.tcl] -table [file join $R views gamma pex_slow.tsv] -out $bad] rc out
set res [file join $F bad]
lassign [run $TCL [file join $R tools va_check.tcl] -va $bad -results $res] rc out
lassign [run $TCL [file join $R tools check.tcl] -results $res -rows va_model -views sch -corners typ] rc2 out2
set got [expr {[file exists [file join $res sch va_check.typ.txt]] ? [dict get [glancel::read_results [file join $res sch va_check.typ.txt]] va_max_err] : "none"}]
if {$rc == 0 && $rc2 == 1 && [string match "*va_model*FAIL*" $out2]} {
    pass "fault_wrong_table_caught_by_va_model (va_max_err $got)"
} else { fail fault_wrong_table_caught_by_va_model "rc $rc/$rc2, va_max_err $got: $out2" }

# 4. bad input: a table with a row missing
set t [split [string trim [slurp [file join $R views gamma pex_typ.tsv]]] \n]
set fh [open [file join $F short.tsv] w]; puts $fh [join [lrange $t 0 end-1] \n]; close $fh
lassign [run $TCL [file join $R tools gen_va.tcl] -table [file join $F short.tsv] -out [file join $F short.va]] rc out
if {$rc != 0 && [llength [split [string trim $out] \n]] == 1 && [string match "*8447 rows*" $out] && ![file exists [file join $F short.va]]} {
    pass va_bad_table_refused
} else { fail va_bad_table_refused "rc $rc: $out" }
# 5. xschem symbols: the committed ones are current, their pins follow the netlists (checked in
#    xschem), and a symbol with two pins swapped fails the check
set sd [file join $F sym]
lassign [run $TCL [file join $R tools gen_sym.tcl] -out $sd] rc out
puts "  [string map {\n { | }} $out]"
set same 1
foreach f [glob -nocomplain [file join $sd *.sym]] {
    set c [file join $R views sym [file tail $f]]
    if {![file exists $c] || [slurp $c] ne [slurp $f]} { set same 0 }
}
if {$rc == 0 && $same && [llength [glob -nocomplain [file join $sd *.sym]]] == 5} { pass sym_views_current_and_checked } else {
    fail sym_views_current_and_checked "rc $rc, committed views/sym current: $same: $out" }
set t [slurp [file join $sd tuner.sym]]
set t2 [string map {"{name=en dir=inout}" "{name=TMP dir=inout}"} $t]
set t2 [string map {"{name=vdd dir=inout}" "{name=en dir=inout}"} $t2]
set t2 [string map {"{name=TMP dir=inout}" "{name=vdd dir=inout}"} $t2]
set fd [file join $F symbad]; file delete -force $fd; file mkdir $fd
foreach f [glob [file join $sd *.sym]] { file copy $f $fd }
set fh [open [file join $fd tuner.sym] w]; puts -nonewline $fh $t2; close $fh
lassign [run $TCL [file join $R tools gen_sym.tcl] -out $fd -write 0] rc out
if {$t2 ne $t && $rc != 0 && [string match "*FAIL sym_tuner*" $out]} { pass fault_sym_pins_swapped_caught } else {
    fail fault_sym_pins_swapped_caught "rc $rc: $out" }

# 6. LEF of the RF core: current, and checked
source [file join $R tests faultlib.tcl]
set kpy [expr {[info exists ::env(KPY)] ? $::env(KPY) : ([info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3")}]
set gds [file join $R build layout rfcore_cells.gds]
if {![file exists $gds]} {
    lassign [run env KPY=$kpy $TCL [file join $R tools layout flow.tcl] layout] rc out
    if {$rc} { puts "  layout: $out" }
}
set ld [file join $F lef]; file mkdir $ld
set lef [file join $ld rfcore.lef]
lassign [run $TCL [file join $R tools gen_lef.tcl] -gds $gds -cell rfcore_cells -netlist [file join $R cells rfcore rfcore.spice] -subckt rfcore -out $lef -log [file join $ld good.log]] rc out
set cur [expr {$rc == 0 && [file exists $lef] && [slurp $lef] eq [slurp [file join $R views lef rfcore.lef]]}]
lassign [run env KPY=$kpy $TCL [file join $R tools lef_check.tcl] -lef [file join $R views lef rfcore.lef] -gds $gds -cell rfcore_cells \
    -netlist [file join $R cells rfcore rfcore.spice] -subckt rfcore -name rfcore -results [file join $ld good]] rc2 out2
puts "  [string map {\n { | }} $out2]"
if {$cur && $rc2 == 0} { pass lef_rfcore_current_and_checked } else {
    fail lef_rfcore_current_and_checked "regenerated LEF same as views/lef/rfcore.lef: $cur (rc $rc: $out); check rc $rc2: $out2" }
# planted: the label of pin b7 dropped from a GDS copy
set bad [file join $ld nob7.gds]
lassign [run $kpy [file join $R tools layout gds_tool.py] edit $gds $bad untext:rfcore_cells:b7] rc out
lassign [run $TCL [file join $R tools gen_lef.tcl] -gds $bad -cell rfcore_cells -netlist [file join $R cells rfcore rfcore.spice] -subckt rfcore -out [file join $ld nob7.lef] -log [file join $ld nob7.log]] rc out
lassign [run env KPY=$kpy $TCL [file join $R tools lef_check.tcl] -lef [file join $ld nob7.lef] -gds $bad -cell rfcore_cells \
    -netlist [file join $R cells rfcore rfcore.spice] -subckt rfcore -name rfcore -results [file join $ld nob7]] rc2 out2
set caught [expr {$rc2 == 1 && [regexp {FAIL lef_rfcore_pins: ports without a PIN: \{b7\}} $out2]}]
set np [expr {[regexp {(\d+) pins,} $out2 -> n] ? $n : "?"}]
puts [faults::line lef_pin_missing $caught "LEF pin check (lef_rfcore row)" "pins $np of 36" "label of pin b7 removed from a copy of the RF core GDS"]
if {$caught} { pass fault_lef_pin_missing_caught } else { fail fault_lef_pin_missing_caught "rc $rc2: $out2" }
# planted: SIZE off by one grid step (5 nm) in a LEF copy
set t [slurp [file join $R views lef rfcore.lef]]
regexp -line {^(\s*SIZE\s+)(\S+)(\s+BY.*)$} $t all a w b
set bl [file join $ld size.lef]
set fh [open $bl w]; puts -nonewline $fh [string map [list $all "$a[format %.3f [expr {$w + 0.005}]]$b"] $t]; close $fh
lassign [run env KPY=$kpy $TCL [file join $R tools lef_check.tcl] -lef $bl -gds $gds -cell rfcore_cells \
    -netlist [file join $R cells rfcore rfcore.spice] -subckt rfcore -name rfcore -results [file join $ld size]] rc2 out2
set caught [expr {$rc2 == 1 && [string match "*FAIL lef_rfcore_size*" $out2]}]
puts [faults::line lef_size_off $caught "LEF size check (lef_rfcore row)" "SIZE [format %.3f [expr {$w + 0.005}]] vs GDS $w um" "LEF SIZE widened by 5 nm"]
if {$caught} { pass fault_lef_size_caught } else { fail fault_lef_size_caught "rc $rc2: $out2" }

# 7. the sign-off report and the datasheet refuse missing results: an empty results folder
set er [file join $F empty]; file mkdir [file join $er sch]
lassign [run $TCL [file join $R tools signoff.tcl] -results $er -out [file join $F signoff.md]] rc out
set md [expr {[file exists [file join $F signoff.md]] ? [slurp [file join $F signoff.md]] : ""}]
if {$rc == 1 && [string match "*NOT SIGNED OFF*" $md] && ![regexp {\*\*PASS\*\*} $md] && [string match "*| MISSING |*" $md]} {
    pass signoff_missing_is_fail } else { fail signoff_missing_is_fail "rc $rc: $out" }
# a figure that misses its limit fails its row even with every other corner present
set fr [file join $F oneoff]; file mkdir [file join $fr sch] [file join $fr pex]
foreach v {sch pex} { foreach c {typ slow fast} {
    set fh [open [file join $fr $v cancel.$c.txt] w]
    puts $fh "depth22_worst_db = [expr {$v eq "pex" && $c eq "slow" ? 19.9 : 21.0}]"; close $fh } }
lassign [run $TCL [file join $R tools signoff.tcl] -results $fr -out [file join $F signoff2.md]] rc out
set md [expr {[file exists [file join $F signoff2.md]] ? [slurp [file join $F signoff2.md]] : ""}]
if {$rc == 1 && [regexp {\| depth22 \|[^\n]*\| \*\*19\.9\*\* \|[^\n]*\*\*FAIL\*\* \|} $md]} { pass signoff_row_fails_on_one_corner } else {
    fail signoff_row_fails_on_one_corner "rc $rc: $out" }
lassign [run $TCL [file join $R tools datasheet.tcl] -results $er -corners typ -out [file join $F ds.md] -img [file join $F img]] rc out
if {$rc != 0 && ![file exists [file join $F ds.md]] && [string match "*missing*bias_wake.typ.dat: run 'make bias'*" $out]} {
    pass datasheet_missing_input_refused } else { fail datasheet_missing_input_refused "rc $rc: $out" }
puts [format "  block_views time %.0f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
exit [expr {$fails ? 1 : 0}]
