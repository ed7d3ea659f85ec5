#!/usr/bin/env tclsh
# Write the tuner's behavioural one-port (Verilog-A, for OpenVAF) from a Gamma(M,P) table.
#   tclsh tools/gen_va.tcl ?-table FILE? ?-out FILE? ?-fit FILE?
# Table: views/gamma/pex_typ.tsv by default (the extracted tuner at typ): a '#' comment line,
#   the header 'M P re im', then 256 x 33 rows (tools/gamma.tcl writes it).
# Model. For a linear line, Gamma at the port is a Moebius function of the admittance that the
#   on cell adds at its node; that admittance Y(M) is the same for every node, so for each P the
#   column Gamma(., P) is a Moebius function of any other column, and we take column P = 1:
#     Gamma(M,P) = (a_P + b_P w_M) / (1 + c_P w_M),   w_M = Gamma(M,1),   Gamma(M,0) = Gamma_off.
#   The module stores w_M (256 complex numbers) and a, b, c per P (3 x 32 complex numbers),
#   fitted by least squares on the table (the fit is exact for a table built the way
#   tools/gamma.tcl builds it; tools/va_check.tcl holds the model against every row).
#   The port: Y = (1 - Gamma)/(Z0 (1 + Gamma)), Z0 = 50 Ohm, realised as G V + (B/omega0) dV/dt:
#   exact at f0 = 60 GHz; away from f0 the susceptance scales with f like a capacitor's (or an
#   inductor's, read it as an approximation), which the table (60 GHz only) cannot correct.
# OpenVAF subset only: no arrays, transition(), laplace or hidden state; M and P are integer
#   instance parameters (an out-of-range value is refused by the 'from' ranges).
# -fit FILE writes the fit's worst residual as 'va_fit_max_err = x' (result-file format).
source [file join [file dirname [info script]] lib.tcl]

set table [file join $glancel::root views gamma pex_typ.tsv]
set out [file join $glancel::root views va glancel_tuner.va]
set fitf ""
if {[llength $argv] % 2} { glancel::die "usage: gen_va.tcl ?-table FILE? ?-out FILE? ?-fit FILE?" }
foreach {k v} $argv {
    switch -- $k { -table { set table $v } -out { set out $v } -fit { set fitf $v }
        default { glancel::die "gen_va: unknown option '$k'" } }
}

# ---- read the table (strict: the same rules as the cancellation tool)
proc read_table {file} {
    if {![file exists $file]} { error "no Gamma table $file" }
    set fh [open $file]; set n 0; set hdr 0; set head ""
    array set G {}
    while {[gets $fh l] >= 0} {
        incr n
        if {[string index $l 0] eq "#"} { if {$head eq ""} { set head [string trim [string range $l 1 end]] }; continue }
        if {[string trim $l] eq ""} continue
        if {!$hdr} {
            if {[split $l \t] ne {M P re im}} { close $fh; error "$file:$n: header must be 'M P re im'" }
            set hdr 1; continue
        }
        set f [split $l \t]
        if {[llength $f] != 4} { close $fh; error "$file:$n: malformed row '$l'" }
        lassign $f m p re im
        if {![string is integer -strict $m] || ![string is integer -strict $p] || $m < 0 || $m > 255 || $p < 0 || $p > 32} {
            close $fh; error "$file:$n: M or P out of range in '$l'"
        }
        foreach x [list $re $im] {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                close $fh; error "$file:$n: not a finite number '$x'"
            }
        }
        if {[info exists G($m,$p)]} { close $fh; error "$file:$n: (M,P) = ($m,$p) given twice" }
        set G($m,$p) [list $re $im]
    }
    close $fh
    if {[array size G] != 256*33} { error "$file: [array size G] rows, want [expr {256*33}]" }
    return [list $head [array get G]]
}
if {[catch {read_table $table} r]} { glancel::die "gen_va: $r" }
lassign $r head gl
array set G $gl

# ---- complex helpers (cadd csub cmul cdiv cabs: tools/lib.tcl)
proc cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }

# complex least squares: rows of A (lists of complex), rhs y; normal equations A^H A x = A^H y,
# solved by Gaussian elimination with partial pivoting (3 unknowns)
proc clsq {A y} {
    set n [llength [lindex $A 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} { set N($i,$j) {0 0} }
    }
    foreach row $A yy $y {
        for {set i 0} {$i < $n} {incr i} {
            set ci [cconj [lindex $row $i]]
            for {set j 0} {$j < $n} {incr j} { set N($i,$j) [cadd $N($i,$j) [cmul $ci [lindex $row $j]]] }
            set N($i,$n) [cadd $N($i,$n) [cmul $ci $yy]]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k+1}]} {$i < $n} {incr i} { if {[cabs $N($i,$k)] > [cabs $N($p,$k)]} { set p $i } }
        if {[cabs $N($p,$k)] == 0} { error "singular fit" }
        if {$p != $k} { for {set j 0} {$j <= $n} {incr j} { set t $N($k,$j); set N($k,$j) $N($p,$j); set N($p,$j) $t } }
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set f [cdiv $N($i,$k) $N($k,$k)]
            for {set j $k} {$j <= $n} {incr j} { set N($i,$j) [csub $N($i,$j) [cmul $f $N($k,$j)]] }
        }
    }
    set x {}
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set s $N($i,$n)
        for {set j [expr {$i+1}]} {$j < $n} {incr j} { set s [csub $s [cmul $N($i,$j) [lindex $x [expr {$j-$i-1}]]]] }
        set x [linsert $x 0 [cdiv $s $N($i,$i)]]
    }
    return $x
}

# ---- fit a, b, c per P on w = Gamma(., 1):  a + b w - c (w Gamma) = Gamma
set worst 0.0; set worstat ""
for {set p 1} {$p <= 32} {incr p} {
    set A {}; set y {}
    for {set m 0} {$m <= 255} {incr m} {
        set w $G($m,1); set g $G($m,$p)
        lappend A [list {1 0} $w [cmul {-1 0} [cmul $w $g]]]
        lappend y $g
    }
    if {[catch {clsq $A $y} abc]} { glancel::die "gen_va: fit for P = $p failed: $abc" }
    set C($p) $abc
    lassign $abc a b c
    for {set m 0} {$m <= 255} {incr m} {
        set w $G($m,1)
        set e [cabs [csub [cdiv [cadd $a [cmul $b $w]] [cadd {1 0} [cmul $c $w]]] $G($m,$p)]]
        if {$e > $worst} { set worst $e; set worstat "M = $m, P = $p" }
    }
}
# P = 0 (B5 = 0): one value; the table's rows must agree among themselves
set g0 $G(0,0); set spread0 0.0
for {set m 1} {$m <= 255} {incr m} { set spread0 [expr {max($spread0, [cabs [csub $G($m,0) $g0]])}] }
if {$spread0 > 1e-9} { glancel::die "gen_va: the P = 0 rows differ by $spread0 (the tuner off must not depend on M)" }

# ---- write the module
proc num {x} { format %.9e $x }
set t "// Glancel tuner: behavioural one-port at the RF pin, Gamma(M,P) at 60 GHz, Z0 = 50 Ohm.\n"
append t "// Generated by tools/gen_va.tcl from [file tail $table] ($head); do not edit.\n"
append t "// Model: Gamma(M,P) = (a_P + b_P w_M)/(1 + c_P w_M), w_M = Gamma(M,1); Gamma(M,0) = Gamma_off.\n"
append t "// Fit residual against the table: [format %.2e $worst] (worst at $worstat).\n"
append t "// Port: I = G V + (B/omega0) dV/dt with G + jB = (1 - Gamma)/(Z0 (1 + Gamma)): exact at 60 GHz.\n"
append t "// Pins: rf (to the coupler's port), gnd. Instance parameters: m = 0..255 (A7..A0), p = 0..32\n"
append t "// (p = 0: B5 = 0, no cell on; p = 1..32: B5 = 1, B4..B0 = p - 1).\n"
append t "`include \"disciplines.vams\"\n`include \"constants.vams\"\n\n"
append t "module glancel_tuner(rf, gnd);\n    inout rf, gnd;\n    electrical rf, gnd;\n"
append t "    (*type=\"instance\"*) parameter integer m = 0 from \[0:255\];\n"
append t "    (*type=\"instance\"*) parameter integer p = 0 from \[0:32\];\n"
append t "    parameter real z0 = 50.0 from (0:inf);\n    parameter real f0 = 60e9 from (0:inf);\n"
append t "    real wr, wi, ar, ai, br, bi, cr, ci, nr, ni, dr, di, dd, gr, gi, den, yg, yb;\n"
append t "    analog begin\n        case (m)\n"
for {set m 0} {$m <= 255} {incr m} {
    lassign $G($m,1) wr wi
    append t "            $m: begin wr = [num $wr]; wi = [num $wi]; end\n"
}
append t "            default: begin wr = 0.0; wi = 0.0; end\n        endcase\n        case (p)\n"
for {set p 1} {$p <= 32} {incr p} {
    lassign $C($p) a b c
    append t "            $p: begin ar = [num [lindex $a 0]]; ai = [num [lindex $a 1]]; br = [num [lindex $b 0]]; bi = [num [lindex $b 1]]; cr = [num [lindex $c 0]]; ci = [num [lindex $c 1]]; end\n"
}
lassign $g0 g0r g0i
append t "            default: begin ar = [num $g0r]; ai = [num $g0i]; br = 0.0; bi = 0.0; cr = 0.0; ci = 0.0; end\n"
append t "        endcase\n"
append t "        nr = ar + br*wr - bi*wi;  ni = ai + br*wi + bi*wr;\n"
append t "        dr = 1.0 + cr*wr - ci*wi; di = ci*wr + cr*wi;\n"
append t "        dd = dr*dr + di*di;\n"
append t "        gr = (nr*dr + ni*di)/dd;  gi = (ni*dr - nr*di)/dd;\n"
append t "        den = (1.0 + gr)*(1.0 + gr) + gi*gi;\n"
append t "        yg = (1.0 - gr*gr - gi*gi)/den/z0;\n"
append t "        yb = -2.0*gi/den/z0;\n"
append t "        I(rf, gnd) <+ yg*V(rf, gnd) + yb/(2.0*`M_PI*f0)*ddt(V(rf, gnd));\n"
append t "    end\nendmodule\n"
glancel::write_atomic $out $t
if {$fitf ne ""} { glancel::write_atomic $fitf "# tools/gen_va.tcl fit of [file tail $table]\nva_fit_max_err = [format %.6g $worst]\n" }
puts [format "gen_va: wrote %s (fit residual %.2e at %s)" $out $worst $worstat]
