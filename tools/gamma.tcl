#!/usr/bin/env tclsh
# Build the Gamma(M,P) table of the tuner from the two RF benches and hold its phase coverage.
#   tclsh tools/gamma.tcl CORNER ?-view sch|pex? ?-results DIR? ?-out FILE?
# Inputs (DIR/<view>/, written by tools/run_bench.tcl):
#   rf_cell.<corner>.dat : Y_off(k,f) of one unit at trim code k, Y_on(M,f) at magnitude code M
#   rf_line.<corner>.dat : Gamma at the port of the line with all units off at trim k, and with
#                          test admittances (100 Ohm, 2 fF) at node P
# Method: Gamma at the port versus an extra shunt admittance dY at node P is bilinear,
#   Gamma = (a + b dY)/(1 + c dY); a, b, c follow from the three line runs. The on-state of
#   unit P is dY = Y_on(M) - Y_off(k). (benches/rf_direct.spice checks this against direct runs.)
# The trim code k is picked per corner as the radar's calibration would: the code whose 32
# states leave the smallest widest phase gap at 60 GHz (at M = 96, the middle of the 22 dB grid).
# Outputs: views/gamma/<corner>.tsv (sch) or views/gamma/pex_<corner>.tsv (pex): one header line,
#   then 'M P re im' (tab separated), M = 0..255, P = 0..32, at 60 GHz and the picked trim;
#   build/gamma/<view>/<corner>_f<GHz>.tsv: the same per frequency 57..64 GHz (trim re-picked);
#   DIR/<view>/coverage.<corner>.txt and gamma.<corner>.txt: measures for the checker.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]

proc usage {} { glancel::die "usage: gamma.tcl CORNER ?-view sch|pex? ?-results DIR? ?-out FILE?" }
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set resroot [file join $glancel::root build results]; set out ""
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -results { set resroot $v } -out { set out $v } default usage }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view'" }
set rdir [file join $resroot $view]
if {$out eq ""} {
    set out [file join $glancel::root views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv]
}

# ---- complex helpers (lists {re im})
proc cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
    if {$d == 0} { error "division by zero" }
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
proc cang {a} { expr {atan2([lindex $a 1],[lindex $a 0])*180.0/acos(-1)} }

# ---- read the bench data
proc readdat {f} {
    if {![file exists $f]} { glancel::die "gamma: missing $f (run the RF benches first)" }
    set fh [open $f]; set t [read $fh]; close $fh
    set n 0; set rows {}
    foreach l [split [string trim $t] \n] {
        incr n
        foreach x [lrange $l 1 end] {
            if {![string is double -strict $x]} { glancel::die "gamma: $f:$n: not a number '$x'" }
        }
        lappend rows $l
    }
    return $rows
}
set FREQS {57 58 59 60 61 62 63 64}
foreach l [readdat [file join $rdir rf_cell.$corner.dat]] {
    switch -- [lindex $l 0] {
        off { lassign $l - k f re im; set YOFF($k,[expr {round($f)}]) [list $re $im] }
        on  { lassign $l - m f re im; set YON($m,[expr {round($f)}]) [list $re $im] }
        default { glancel::die "gamma: rf_cell: unknown record '[lindex $l 0]'" }
    }
}
foreach l [readdat [file join $rdir rf_line.$corner.dat]] {
    switch -- [lindex $l 0] {
        g0 { lassign $l - k f re im; set G0($k,[expr {round($f)}]) [list $re $im] }
        g  { lassign $l - k p t f re im; set GT($k,$p,$t,[expr {round($f)}]) [list $re $im] }
        default { glancel::die "gamma: rf_line: unknown record '[lindex $l 0]'" }
    }
}
# completeness: nothing silently skipped
for {set k 0} {$k < 16} {incr k} {
    foreach f $FREQS {
        if {![info exists YOFF($k,$f)] || ![info exists G0($k,$f)]} { glancel::die "gamma: trim $k at $f GHz missing from the bench data" }
        for {set p 1} {$p <= 32} {incr p} {
            foreach t {1 2} { if {![info exists GT($k,$p,$t,$f)]} { glancel::die "gamma: line run k=$k P=$p t=$t f=$f missing" } }
        }
    }
}
for {set m 1} {$m < 256} {incr m} {
    foreach f $FREQS { if {![info exists YON($m,$f)]} { glancel::die "gamma: Y_on(M=$m, $f GHz) missing" } }
}

# ---- bilinear coefficients per (k, P, f)
proc coeffs {k p f} {
    global G0 GT
    set a $G0($k,$f); set g1 $GT($k,$p,1,$f); set g2 $GT($k,$p,2,$f)
    set y1 [list 0.01 0.0]
    set y2 [list 0.0 [expr {2*acos(-1)*$f*1e9*2e-15}]]
    set r1 [csub $g1 $a]; set r2 [csub $g2 $a]
    set det [cmul [cmul $y1 $y2] [csub $g1 $g2]]
    set b [cdiv [csub [cmul $r1 [cmul {-1 0} [cmul $y2 $g2]]] [cmul [cmul {-1 0} [cmul $y1 $g1]] $r2]] $det]
    set c [cdiv [csub [cmul $y1 $r2] [cmul $y2 $r1]] $det]
    list $a $b $c
}
proc gam {k p m f} {
    global G0 YON YOFF CO
    if {$p == 0 || $m == 0} { return $G0($k,$f) }
    if {![info exists CO($k,$p,$f)]} { set CO($k,$p,$f) [coeffs $k $p $f] }
    lassign $CO($k,$p,$f) a b c
    set dy [csub $YON($m,$f) $YOFF($k,$f)]
    cdiv [cadd $a [cmul $b $dy]] [cadd {1 0} [cmul $c $dy]]
}
# phase steps P -> P+1 (deg, wrapped to (-180, 180]); coverage figures
proc coverage {k m f} {
    set steps {}
    set prev [cang [gam $k 1 $m $f]]
    for {set p 2} {$p <= 32} {incr p} {
        set ph [cang [gam $k $p $m $f]]
        set d [expr {$ph - $prev}]
        while {$d <= -180} { set d [expr {$d+360}] }
        while {$d > 180} { set d [expr {$d-360}] }
        lappend steps $d; set prev $ph
    }
    set span [expr {-[tcl::mathop::+ {*}$steps]}]
    set wrap [expr {360.0 - $span}]
    set nonmono 0; set maxstep 0
    foreach d $steps { if {$d >= 0} { incr nonmono }; set maxstep [expr {max($maxstep, abs($d))}] }
    set gap [expr {max($maxstep, $wrap)}]
    # span beyond 360 deg: states overlap; the widest gap is then the widest step
    list $steps $span $wrap $gap $nonmono
}
set MREF 96
proc pick_trim {f} {
    global MREF
    set best ""; set bk 0
    for {set k 0} {$k < 16} {incr k} {
        lassign [coverage $k $MREF $f] steps span wrap gap nonmono
        set score [expr {$gap + 100*$nonmono}]
        if {$best eq "" || $score < $best} { set best $score; set bk $k }
    }
    return $bk
}

# ---- 60 GHz table at the picked trim
set kstar [pick_trim 60]
proc write_table {file k f title} {
    set s "# $title\nM\tP\tre\tim\n"
    for {set m 0} {$m < 256} {incr m} {
        for {set p 0} {$p <= 32} {incr p} {
            lassign [gam $k $p $m $f] re im
            append s [format "%d\t%d\t%.6f\t%.6f\n" $m $p $re $im]
        }
    }
    glancel::write_atomic $file $s
}
write_table $out $kstar 60 "Glancel Gamma(M,P) at 60 GHz, corner $corner, view $view, trim code $kstar (tools/gamma.tcl; do not edit)"
file mkdir [file join $glancel::root build gamma $view]
foreach f $FREQS {
    set kf [pick_trim $f]
    write_table [file join $glancel::root build gamma $view ${corner}_f$f.tsv] $kf $f "Gamma(M,P) at $f GHz, corner $corner, view $view, trim code $kf"
}

# ---- coverage measures: steps printed at M = 96, widest gap over the codes the grids use
lassign [coverage $kstar $MREF 60] steps span wrap gap nonmono
set worstgap $gap; set worstnm $nonmono
foreach m {48 64 128 160 192 255} {
    lassign [coverage $kstar $m 60] s2 sp2 w2 g2 n2
    set worstgap [expr {max($worstgap, $g2)}]; set worstnm [expr {max($worstnm, $n2)}]
}
set cov "# coverage at 60 GHz, corner $corner, view $view, trim $kstar; steps at M = $MREF\n"
set i 1
foreach d $steps { append cov [format "phase_step_%02d_deg = %.4f\n" $i [expr {-$d}]]; incr i }
append cov [format "phase_span_deg = %.4f\nphase_wrap_gap_deg = %.4f\nphase_max_gap_deg = %.4f\nphase_nonmono_steps = %d\n" $span $wrap $worstgap $worstnm]
glancel::write_atomic [file join $rdir coverage.$corner.txt] $cov

# |Gamma| monotonic in M for every P
set mfail 0
for {set p 1} {$p <= 32} {incr p} {
    set last -1
    for {set m 0} {$m < 256} {incr m} {
        set g [cabs [gam $kstar $p $m 60]]
        if {$m > 1 && $g < $last} { incr mfail }
        set last $g
    }
}
set gs "# Gamma table summary, corner $corner, view $view\n"
append gs "trim_code = $kstar\n"
append gs [format "gamma_mono_fail = %d\n" $mfail]
append gs [format "gamma_max_p1 = %.5f\ngamma_max_p32 = %.5f\ngamma_off_mag = %.5f\n" \
               [cabs [gam $kstar 1 255 60]] [cabs [gam $kstar 32 255 60]] [cabs [gam $kstar 0 0 60]]]
glancel::write_atomic [file join $rdir gamma.$corner.txt] $gs
puts [format "gamma %-5s %-3s trim %2d  span %.1f  wrap %.2f  widest gap %.2f deg (over M)  nonmono %d  |G| P1 %.3f P32 %.3f off %.4f  |G|(M) falls %d" \
          $corner $view $kstar $span $wrap $worstgap $worstnm [cabs [gam $kstar 1 255 60]] [cabs [gam $kstar 32 255 60]] [cabs [gam $kstar 0 0 60]] $mfail]
