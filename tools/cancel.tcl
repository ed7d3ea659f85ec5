#!/usr/bin/env tclsh
# Cancellation (use case 1): pick the best (M,P) for every leakage phasor and report the depth.
#   tclsh tools/cancel.tcl CORNER ?-view sch|pex? ?-table FILE? ?-results DIR? ?-freq 0|1? ?-fdir DIR? ?-cases DIR?
# Table: views/gamma/<corner>.tsv (sch) or views/gamma/pex_<corner>.tsv (pex), or -table FILE.
# Grids: tests/cases/grid22.tsv and grid1925.tsv (format in tests/cases/gen_grids.tcl); -cases DIR
# reads DIR/grid22.tsv and DIR/grid1925.tsv instead (the bad-input tests).
# Depth as the paper's eq. 14, relative to the tuner-off state (P = 0):
#   20 log10(|A + 0.5 Gamma_off| / min over (M,P) |A + 0.5 Gamma(M,P)|).
# Writes DIR/<view>/cancel.<corner>.txt: worst and median depth per grid, and with -freq 1 the
# worst depth over the 22 dB grid at 57..64 GHz with codes (and trim) re-picked per frequency.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]

proc usage {} { glancel::die "usage: cancel.tcl CORNER ?-view sch|pex? ?-table FILE? ?-results DIR? ?-freq 0|1? ?-fdir DIR? ?-cases DIR?" }
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set table ""; set resroot [file join $glancel::root build results]; set dofreq 1; set fdir ""
set casedir [file join $glancel::root tests cases]
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -table { set table $v } -results { set resroot $v } -freq { set dofreq $v }
        -fdir { set fdir $v } -cases { set casedir $v } default usage }
}
# -fdir DIR: the per-frequency tables (tools/gamma.tcl -fdir), default build/gamma/<view>
if {$fdir eq ""} { set fdir [file join $glancel::root build gamma $view] }
if {$view ni {sch pex}} { glancel::die "unknown view '$view'" }
if {$table eq ""} { set table [file join $glancel::root views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv] }

# a finite number (Tcl's 'string is double' also takes nan and inf)
proc finite {x} { expr {[string is double -strict $x] && [string tolower $x] ni {nan -nan +nan inf -inf +inf infinity -infinity} && abs(double($x)) < 1e300} }

# read a Gamma table: header 'M P re im', then 256 x 33 rows; anything else is an error
proc read_table {file} {
    if {![file exists $file]} { glancel::die "cancel: no Gamma table $file (run tools/gamma.tcl)" }
    set fh [open $file]; set n 0; set hdr 0; set cnt 0
    while {[gets $fh l] >= 0} {
        incr n
        if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
        if {!$hdr} {
            if {[split $l \t] ne {M P re im}} { close $fh; glancel::die "cancel: $file:$n: header must be 'M<tab>P<tab>re<tab>im'" }
            set hdr 1; continue
        }
        set f [split $l \t]
        if {[llength $f] != 4} { close $fh; glancel::die "cancel: $file:$n: want 4 tab-separated fields" }
        lassign $f m p re im
        if {![string is integer -strict $m] || ![string is integer -strict $p] || $m < 0 || $m > 255 || $p < 0 || $p > 32
            || ![finite $re] || ![finite $im]} {
            close $fh; glancel::die "cancel: $file:$n: bad row '$l'"
        }
        if {[info exists ::G($m,$p)]} { close $fh; glancel::die "cancel: $file:$n: (M,P) = ($m,$p) given twice" }
        set ::G($m,$p) [list $re $im]; incr cnt
    }
    close $fh
    if {$cnt != 256*33} { glancel::die "cancel: $file: $cnt rows, want [expr {256*33}]" }
}
proc read_grid {file} {
    if {![file exists $file]} { glancel::die "cancel: no grid $file" }
    set fh [open $file]; set n 0; set hdr 0; set out {}
    while {[gets $fh l] >= 0} {
        incr n
        if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
        if {!$hdr} {
            if {[split $l \t] ne {id iso_db phase_deg re im}} { close $fh; glancel::die "cancel: $file:$n: bad header" }
            set hdr 1; continue
        }
        set f [split $l \t]
        if {[llength $f] != 5} { close $fh; glancel::die "cancel: $file:$n: want 5 tab-separated fields" }
        foreach x [lrange $f 1 end] { if {![finite $x]} { close $fh; glancel::die "cancel: $file:$n: not a number '$x'" } }
        lappend out [lrange $f 3 4]
    }
    close $fh
    if {![llength $out]} { glancel::die "cancel: $file: no phasors" }
    return $out
}

# best depth for every phasor of a grid against the table in G()
proc depths {grid} {
    global G
    # phase of each state at mid code, for the pre-selection of candidate P
    for {set p 1} {$p <= 32} {incr p} { set PH($p) [expr {atan2([lindex $G(128,$p) 1],[lindex $G(128,$p) 0])}] }
    lassign $G(0,0) g0r g0i
    set out {}
    foreach a $grid {
        lassign $a ar ai
        set lr [expr {$ar + 0.5*$g0r}]; set li [expr {$ai + 0.5*$g0i}]
        set off [expr {hypot($lr,$li)}]
        set tph [expr {atan2(-$ai,-$ar)}]
        set best $off
        for {set p 1} {$p <= 32} {incr p} {
            set d [expr {abs(atan2(sin($PH($p)-$tph), cos($PH($p)-$tph)))}]
            if {$d > 0.45} continue
            for {set m 1} {$m < 256} {incr m} {
                lassign $G($m,$p) gr gi
                set r [expr {hypot($ar + 0.5*$gr, $ai + 0.5*$gi)}]
                if {$r < $best} { set best $r }
            }
        }
        lappend out [expr {20.0*log10($off/$best)}]
    }
    return $out
}
proc median {l} { set s [lsort -real $l]; set n [llength $s]; expr {$n % 2 ? [lindex $s [expr {$n/2}]] : ([lindex $s [expr {$n/2-1}]]+[lindex $s [expr {$n/2}]])/2.0} }
proc minl {l} { tcl::mathfunc::min {*}$l }

set g22 [read_grid [file join $casedir grid22.tsv]]
set g1925 [read_grid [file join $casedir grid1925.tsv]]
read_table $table
set d22 [depths $g22]; set d1925 [depths $g1925]
set res "# cancellation, corner $corner, view $view, table [file tail $table]\n"
append res [format "depth22_worst_db = %.4f\ndepth22_median_db = %.4f\n" [minl $d22] [median $d22]]
append res [format "depth1925_worst_db = %.4f\ndepth1925_median_db = %.4f\n" [minl $d1925] [median $d1925]]
set fl ""
if {$dofreq} {
    foreach f {57 58 59 60 61 62 63 64} {
        set ft [file join $fdir ${corner}_f$f.tsv]
        array unset G
        read_table $ft
        set w [minl [depths $g22]]
        append res [format "depth22_worst_f%d_db = %.4f\n" $f $w]
        append fl [format " %d:%.1f" $f $w]
    }
}
glancel::write_atomic [file join $resroot $view cancel.$corner.txt] $res
# per phasor (for the datasheet's plot): grid, leakage phase (deg), isolation (dB), depth (dB)
set dat "# cancellation depth per phasor at 60 GHz, corner $corner, view $view: grid phase_deg iso_db depth_db\n"
foreach {gname grid dl} [list g22 $g22 $d22 g1925 $g1925 $d1925] {
    foreach a $grid d $dl {
        lassign $a ar ai
        append dat [format "%s %.2f %.2f %.4f\n" $gname [expr {atan2($ai,$ar)*180.0/acos(-1)}] [expr {-20.0*log10(hypot($ar,$ai))}] $d]
    }
}
glancel::write_atomic [file join $resroot $view cancel.$corner.dat] $dat
puts [format "cancel %-5s %-3s 22 dB grid worst %.2f median %.2f dB | 19-25 dB worst %.2f median %.2f dB%s" \
          $corner $view [minl $d22] [median $d22] [minl $d1925] [median $d1925] [expr {$fl eq "" ? "" : " | f (GHz):$fl"}]]
