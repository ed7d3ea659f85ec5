#!/usr/bin/env tclsh
# |Gamma| per code through the bias core (issue 4, bench 1): the RF core's Gamma(M,P) table
# (views/gamma/<corner>.tsv, built by tools/rfcore.tcl with the ideal replica law I_T = M/255 x
# 3 mA x T/300.15 K) read at the transport current the bias core really gives each code
# (benches/bias_top.spice, DATA 'top M idac it itideal isel vsel'):
#   M_eff = M x I_T,eff / I_T,ideal, |Gamma|(M_eff, P) interpolated in M, against |Gamma|(M, P)
# in units of the table's own local step |Gamma|(M+1,P) - |Gamma|(M,P) (half the step below and
# above where the step is 0, e.g. P = 0). The same is done with the full-scale (gain) error
# removed (M_eff scaled so that M = 255 maps to 255): what the radar's calibration of the magnitude
# scale at one code does not take out.
#   tclsh tools/bias_gamma.tcl CORNER ?-view sch|pex? ?-results DIR?
# Writes DIR/<view>/bias_gamma.<corner>.txt: bias_gamma_err_max_lsb, bias_gamma_err_cal_lsb,
# bias_gamma_meff_max (largest M_eff; above 255 the table is extrapolated with its last step).
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]

proc usage {} { glancel::die "usage: bias_gamma.tcl CORNER ?-view sch|pex? ?-results DIR?" }
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set resroot [file join $glancel::root build results]
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -results { set resroot [file normalize $v] } default usage }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view' (sch or pex)" }

set dat [file join $resroot $view bias_top.$corner.dat]
if {![file exists $dat]} { glancel::die "bias_gamma: missing $dat (run benches/bias_top.spice at $corner first)" }
set tab [file join $glancel::root views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv]
if {![file exists $tab]} { glancel::die "bias_gamma: missing $tab (tools/rfcore.tcl $corner builds it)" }

# ---- the table: |Gamma|(M, P), M = 0..255, P = 0..32
set fh [open $tab]; set n 0
while {[gets $fh l] >= 0} {
    incr n
    if {[string index $l 0] eq "#" || [string match M* $l]} continue
    set f [split $l \t]
    if {[llength $f] != 4} { close $fh; glancel::die "bias_gamma: $tab:$n: want 'M P re im'" }
    lassign $f m p re im
    foreach x $f { if {![string is double -strict $x]} { close $fh; glancel::die "bias_gamma: $tab:$n: not a number '$x'" } }
    set G($m,$p) [expr {hypot($re,$im)}]
}
close $fh
for {set p 0} {$p <= 32} {incr p} {
    for {set m 0} {$m <= 255} {incr m} {
        if {![info exists G($m,$p)]} { glancel::die "bias_gamma: $tab has no entry M=$m P=$p" }
    }
}
proc gam {x p} {
    global G
    if {$x <= 0} { return $G(0,$p) }
    if {$x >= 255} { return [expr {$G(255,$p) + ($x - 255)*($G(255,$p) - $G(254,$p))}] }
    set i [expr {int(floor($x))}]; set t [expr {$x - $i}]
    expr {$G($i,$p) + $t*($G([expr {$i+1}],$p) - $G($i,$p))}
}
proc step {m p} {
    global G
    set a [expr {$m < 255 ? abs($G([expr {$m+1}],$p) - $G($m,$p)) : 0}]
    set b [expr {$m > 0 ? abs($G($m,$p) - $G([expr {$m-1}],$p)) : 0}]
    return [expr {max($a,$b)}]
}

# ---- the bias core's codes
set fh [open $dat]; set rows {}
while {[gets $fh l] >= 0} {
    if {![regexp {^top\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> m idac it iti]} continue
    foreach x [list $m $it $iti] { if {![string is double -strict $x]} { close $fh; glancel::die "bias_gamma: $dat: bad line '$l'" } }
    lappend rows [expr {int(round($m))}] $it $iti
}
close $fh
if {[llength $rows] < 3*5} { glancel::die "bias_gamma: $dat has too few codes" }
set gfs 1.0
foreach {m it iti} $rows { if {$m == 255} { set gfs [expr {$it/$iti}] } }

set emax 0; set ecal 0; set meffmax 0; set where ""; set lines ""
foreach {m it iti} $rows {
    if {$m < 1} continue
    set meff [expr {$m*$it/$iti}]
    set mcal [expr {$meff/$gfs}]
    set meffmax [expr {max($meffmax,$meff)}]
    set worst 0; set wcal 0
    for {set p 1} {$p <= 32} {incr p} {
        set s [step $m $p]
        if {$s <= 0} continue
        set e [expr {abs([gam $meff $p] - $G($m,$p))/$s}]
        set ec [expr {abs([gam $mcal $p] - $G($m,$p))/$s}]
        if {$e > $worst} { set worst $e }
        if {$ec > $wcal} { set wcal $ec }
    }
    append lines [format "# M %3d  M_eff %7.2f  |Gamma| error %.2f LSB (gain removed %.2f LSB)\n" $m $meff $worst $wcal]
    if {$worst > $emax} { set emax $worst; set where $m }
    set ecal [expr {max($ecal,$wcal)}]
}
set out "# tools/bias_gamma.tcl $corner $view: |Gamma| of the table at the bias core's transport current\n"
append out $lines
append out "bias_gamma_err_max_lsb = [format %.4g $emax]\n"
append out "bias_gamma_err_cal_lsb = [format %.4g $ecal]\n"
append out "bias_gamma_meff_max = [format %.4g $meffmax]\n"
glancel::write_atomic [file join $resroot $view bias_gamma.$corner.txt] $out
puts [format "bias_gamma %-5s %s: |Gamma| error up to %.2f LSB (at M = %s), %.2f LSB with the gain removed; M_eff up to %.1f" \
          $corner $view $emax $where $ecal $meffmax]
