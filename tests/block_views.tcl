#!/usr/bin/env tclsh
# Hand-over views (issue 8): the Verilog-A one-port. Prints 'PASS name' / 'FAIL name: why'.
#  - the committed views/va/glancel_tuner.va is what tools/gen_va.tcl writes from the committed
#    extracted table (views/gamma/pex_typ.tsv)
#  - compiled with OpenVAF and simulated in ngspice it meets the va_model row (< 0.005 at every
#    (M,P)), held by tools/check.tcl
#  - planted: a model generated from another corner's table (slow), held against the typ table,
#    must fail the same row; a malformed table must stop the generator with one clear line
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
exit [expr {$fails ? 1 : 0}]
