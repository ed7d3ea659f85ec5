#!/usr/bin/env tclsh
# Compare a Gamma(M,P) table with the committed one, number by number (tools/rfcore.tcl -ci 1,
# tests/run.tcl rfcore/views_current).
#   tclsh tools/gamma_cmp.tcl TABLE REF ?-tol T?
# Both files as tools/gamma.tcl writes them: a '# ...' line naming the calibration ('trim code K,
# termination code C'), the header 'M P re im', then 256 x 33 rows. Every re and im of TABLE must
# lie within T (default 1e-5; the tables are printed to 1e-6) of REF's at the same (M,P), and the
# two headers must name the same calibration.
# Prints one line: the largest difference in re and in im with its (M,P), the tolerance, and
# 'same' or 'FAIL ... differs'. Exit 0 within the tolerance, 1 when the tables differ, 2 on a
# missing or malformed table (one 'error:' line).
source [file join [file dirname [info script]] lib.tcl]
proc fatal {msg} { puts stderr "error: gamma_cmp: $msg"; exit 2 }
if {[llength $argv] != 2 && [llength $argv] != 4} { fatal "usage: gamma_cmp.tcl TABLE REF ?-tol T?" }
lassign $argv tfile rfile opt tol
if {[llength $argv] == 2} { set tol 1e-5 } elseif {$opt ne "-tol" || ![string is double -strict $tol] || $tol <= 0} {
    fatal "usage: gamma_cmp.tcl TABLE REF ?-tol T? (T a positive number)"
}

# the calibration named in a table's first line: {K C}, or die
proc calib {file line} {
    if {![regexp {trim code (\d+), termination code (\d+)} $line -> k c]} {
        fatal "$file:1: no calibration in the header (want '# ... trim code K, termination code C ...')"
    }
    list $k $c
}
# read a table into array name arr; return its calibration
proc read_tab {file arrname} {
    upvar 1 $arrname G
    if {![file exists $file]} { fatal "no table $file" }
    set fh [open $file]; set n 0; set hdr 0; set cnt 0; set cal ""
    while {[gets $fh l] >= 0} {
        incr n
        if {$n == 1} { set cal [calib $file $l]; continue }
        if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
        if {!$hdr} {
            if {[split $l \t] ne {M P re im}} { close $fh; fatal "$file:$n: header must be 'M<tab>P<tab>re<tab>im'" }
            set hdr 1; continue
        }
        set f [split $l \t]
        lassign $f m p re im
        if {[llength $f] != 4 || ![string is integer -strict $m] || ![string is integer -strict $p]
                || $m < 0 || $m > 255 || $p < 0 || $p > 32 || ![string is double -strict $re] || ![string is double -strict $im]
                || [string match -nocase *n* "$re$im"]} {
            close $fh; fatal "$file:$n: bad row '$l'"
        }
        if {[info exists G($m,$p)]} { close $fh; fatal "$file:$n: (M,P) = ($m,$p) given twice" }
        set G($m,$p) [list $re $im]; incr cnt
    }
    close $fh
    if {$cnt != 256*33} { fatal "$file: $cnt rows, want [expr {256*33}]" }
    return $cal
}
set ct [read_tab $tfile T]; set cr [read_tab $rfile R]
set wre 0; set wim 0; set mpre {0 0}; set mpim {0 0}
for {set m 0} {$m < 256} {incr m} {
    for {set p 0} {$p <= 32} {incr p} {
        lassign $T($m,$p) a b; lassign $R($m,$p) c d
        set dr [expr {abs($a - $c)}]; set di [expr {abs($b - $d)}]
        if {$dr > $wre} { set wre $dr; set mpre [list $m $p] }
        if {$di > $wim} { set wim $di; set mpim [list $m $p] }
    }
}
set ok [expr {$wre <= $tol && $wim <= $tol && $ct eq $cr}]
set worst [expr {$wre >= $wim ? [list re $wre {*}$mpre] : [list im $wim {*}$mpim]}]
set msg [format "gamma_cmp %s vs %s: 8448 (M,P), calibration (trim, term) %s vs %s; largest |d re| %.2e at (M,P) = (%d,%d), |d im| %.2e at (%d,%d); tolerance %.0e" \
             [file tail $tfile] [file tail $rfile] [join $ct ,] [join $cr ,] $wre {*}$mpre $wim {*}$mpim $tol]
if {$ok} {
    puts "$msg: same"
} else {
    lassign $worst part d m p
    set why [expr {$ct ne $cr ? "calibration differs, " : ""}]
    puts [format "FAIL %s: %stable differs: largest difference %.6f (%s) at (M,P) = (%d,%d)" $msg $why $d $part $m $p]
}
exit [expr {$ok ? 0 : 1}]
