#!/usr/bin/env tclsh
# Hold the Verilog-A view of the tuner against its Gamma table: compile it with OpenVAF, load it
# in ngspice, measure Gamma at 60 GHz for every (M,P) and print the largest difference.
#   tclsh tools/va_check.tcl ?-va FILE? ?-table FILE? ?-results DIR?
# Defaults: views/va/glancel_tuner.va against views/gamma/pex_typ.tsv.
# Bench (build/va/check): one instance per (M,P), 8448 in all, each on its own 1 V AC source
# (bench-only ideal sources); Gamma = (1 - Z0 Y)/(1 + Z0 Y), Y = -I/V, Z0 = 50 Ohm.
# Writes DIR/sch/va_check.typ.txt: va_max_err (limit in spec/rows_views.tcl), va_points.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root spec spec.tcl]

set R $glancel::root
set va [file join $R views va glancel_tuner.va]
set table [file join $R views gamma pex_typ.tsv]
set resroot [file join $R build results]
if {[llength $argv] % 2} { glancel::die "usage: va_check.tcl ?-va FILE? ?-table FILE? ?-results DIR?" }
foreach {k v} $argv {
    switch -- $k { -va { set va [file normalize $v] } -table { set table [file normalize $v] }
        -results { set resroot [file normalize $v] } default { glancel::die "va_check: unknown option '$k'" } }
}
set res [file join $resroot sch va_check.typ.txt]
file delete -force $res
if {[catch {glancel::need_tool openvaf; glancel::need_tool ngspice} e]} { glancel::die $e }
foreach f [list $va $table] { if {![file exists $f]} { glancel::die "va_check: missing $f" } }

# the table (same strict reader as the generator)
set fh [open $table]; set n 0; set hdr 0
while {[gets $fh l] >= 0} {
    incr n
    if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
    if {!$hdr} { if {[split $l \t] ne {M P re im}} { glancel::die "va_check: $table:$n: bad header" }; set hdr 1; continue }
    set f [split $l \t]
    if {[llength $f] != 4 || ![string is integer -strict [lindex $f 0]] || ![string is integer -strict [lindex $f 1]]
        || ![string is double -strict [lindex $f 2]] || ![string is double -strict [lindex $f 3]]} {
        glancel::die "va_check: $table:$n: malformed row '$l'"
    }
    set T([lindex $f 0],[lindex $f 1]) [lrange $f 2 3]
}
close $fh
if {[array size T] != 256*33} { glancel::die "va_check: $table has [array size T] rows, want 8448" }

set run [file join $R build va check]
file delete -force $run; file mkdir $run
set osdi [file join $run glancel_tuner.osdi]
if {[catch {exec openvaf $va -o $osdi 2>@1} out] || ![file exists $osdi]} {
    glancel::die "va_check: openvaf failed on $va: [string range [regsub -all {\x1b\[[0-9;]*m} $out {}] 0 400]"
}
set d "* Verilog-A tuner view against its Gamma table (tools/va_check.tcl)\n"
append d "* bench-only: one 1 V AC source per instance\n"
append d ".model gt glancel_tuner\n"
set ctl ""
set k 0
for {set m 0} {$m <= 255} {incr m} {
    for {set p 0} {$p <= 32} {incr p} {
        incr k
        append d "V$k r$k 0 dc 0 ac 1\nN$k r$k 0 gt m=$m p=$p\n"
        append ctl "let yr = -real(i(v$k)\[1\])\nlet yi = -imag(i(v$k)\[1\])\necho \"D $m $p \$&yr \$&yi\"\n"
    }
}
append d ".control\npre_osdi $osdi\nac lin 3 59G 61G\n$ctl.endc\n.end\n"
glancel::write_atomic [file join $run check.cir] $d
if {[catch {exec sh -c "cd '$run' && ngspice -b check.cir > ngspice.log 2>&1"} e]} {
    glancel::die "va_check: ngspice failed (see $run/ngspice.log)"
}
set fh [open [file join $run ngspice.log]]; set log [read $fh]; close $fh
set worst 0.0; set at ""; set cnt 0
foreach l [split $log \n] {
    if {![regexp {^D (\d+) (\d+) (\S+) (\S+)$} $l -> m p yr yi]} continue
    if {![string is double -strict $yr] || ![string is double -strict $yi]} { glancel::die "va_check: bad value in '$l'" }
    # Gamma = (1 - z0 Y)/(1 + z0 Y)
    set ar [expr {1 - 50.0*$yr}]; set ai [expr {-50.0*$yi}]
    set br [expr {1 + 50.0*$yr}]; set bi [expr {50.0*$yi}]
    set dd [expr {$br*$br + $bi*$bi}]
    set gr [expr {($ar*$br + $ai*$bi)/$dd}]; set gi [expr {($ai*$br - $ar*$bi)/$dd}]
    lassign $T($m,$p) tr ti
    set e [expr {hypot($gr-$tr, $gi-$ti)}]
    if {$e > $worst} { set worst $e; set at "M = $m, P = $p" }
    incr cnt
}
if {$cnt != 8448} { glancel::die "va_check: ngspice gave $cnt of 8448 points (see $run/ngspice.log)" }
glancel::write_atomic $res "# Verilog-A view [file tail $va] vs [file tail $table], every (M,P) at 60 GHz; worst at $at\nva_max_err = [format %.6g $worst]\nva_points = $cnt\n"
puts [format "va_check: %d points, max |Gamma_model - Gamma_table| = %.3g (%s)" $cnt $worst $at]
