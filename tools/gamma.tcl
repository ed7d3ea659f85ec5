#!/usr/bin/env tclsh
# Build the Gamma(M,P) table of the tuner from the two RF benches and hold its phase coverage.
#   tclsh tools/gamma.tcl CORNER ?-view sch|pex? ?-results DIR? ?-out FILE? ?-force {K C}? ?-trim K? ?-perfreq 0|1?
# Inputs (DIR/<view>/, written by tools/run_bench.tcl):
#   rf_cell.<corner>.dat : Y_off(k,f) of one unit at trim code k, Y_on(M,f) at magnitude code M
#   rf_line.<corner>.dat : Gamma at the port of the line with all units off at trim k, with test
#                          admittances at cell node P (Y1) and at the termination node (Y2)
# Method: Gamma at the port versus extra shunt admittances Y1 (node P) and Y2 (node nt) is
#   (a + b Y1 + c Y2 + d Y1 Y2)/(1 + e Y1 + f Y2 + g Y1 Y2); the seven line runs per (k, P) fix
#   the coefficients. Unit P on at code M: Y1 = Y_on(M) - Y_off(k); termination code c (0..63,
#   the termination TAR always on at (c+1)/2 LSB of the DAC): Y2 = Y_tt(c) - Y_off(k).
#   (benches/rf_direct.spice checks the table against direct simulations.)
# Coverage is held on Delta(M,P) = Gamma(M,P) - Gamma_off (eq. 13).
# The trim code k and the termination code c are picked per corner as the radar's calibration
# would: the pair whose 32 states leave the smallest widest phase gap at 60 GHz (at M = 48 and 96,
# the range of the 22 dB grid).
# Outputs: views/gamma/<corner>.tsv (sch) or views/gamma/pex_<corner>.tsv (pex): one header line,
#   then 'M P re im' (tab separated), M = 0..255, P = 0..32, at 60 GHz and the picked trim;
#   build/gamma/<view>/<corner>_f<GHz>.tsv: the same per frequency 57..64 GHz (trim re-picked;
#   not with -perfreq 0);
#   DIR/<view>/coverage.<corner>.txt and gamma.<corner>.txt: measures for the checker.
# Tuner level (tools/tuner_gamma.tcl): -cell BENCH and -line BENCH read the data of other benches
#   (benches/tuner_cell.spice, tuner_line.spice: the same records, with the real blocks' loading and
#   law), -fdir DIR puts the per-frequency tables there, -label TEXT heads the table. Extra records
#   of such a cell bench: 'offt k f re im' (the termination TAR's off admittance when it differs from
#   the line cells' Y_off: Y2 = Y_tt(c) - Y_offt(k)) and 'on 0 f re im' (code 0 with a cell selected
#   is not the tuner-off state when the bias core's code-0 current is not zero).
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]

proc usage {} { glancel::die "usage: gamma.tcl CORNER ?-view sch|pex? ?-results DIR? ?-out FILE? ?-force {K C}? ?-trim K? ?-perfreq 0|1? ?-cell BENCH? ?-line BENCH? ?-fdir DIR? ?-label TEXT?" }
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set resroot [file join $glancel::root build results]; set out ""; set force {}
set cellb rf_cell; set lineb rf_line; set fdir ""; set label "Glancel Gamma(M,P)"; set trimonly ""; set perfreq 1
foreach {k v} [lrange $argv 1 end] {
    switch -- $k { -view { set view $v } -results { set resroot $v } -out { set out $v }
        -force { set force $v } -verbose { set ::VERB $v } -cell { set cellb $v } -line { set lineb $v }
        -fdir { set fdir $v } -label { set label $v } -trim { set trimonly $v } -perfreq { set perfreq $v } default usage }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view'" }
# -force {K C}: trim code K (0..15) and termination code C (0..63), no calibration search.
# -trim K: trim code K; the termination code is picked at that trim as the calibration would.
# -perfreq 0: only the 60 GHz table (no per-frequency tables, whose trim is re-picked at every
#   frequency); with -force or -trim the line data then need to hold only that trim code at
#   60 GHz (tools/rfcore.tcl -ci 1 runs the line bench at one trim code, 59..61 GHz).
if {[llength $force] && !([llength $force] == 2 && [string is integer -strict [lindex $force 0]] && [string is integer -strict [lindex $force 1]]
        && [lindex $force 0] >= 0 && [lindex $force 0] <= 15 && [lindex $force 1] >= 0 && [lindex $force 1] <= 63)} {
    glancel::die "gamma: -force wants {K C}, trim code K 0..15 and termination code C 0..63, not '$force'"
}
if {$trimonly ne "" && !([string is integer -strict $trimonly] && $trimonly >= 0 && $trimonly <= 15)} {
    glancel::die "gamma: -trim wants a trim code 0..15, not '$trimonly'"
}
if {[llength $force] && $trimonly ne ""} { glancel::die "gamma: give -force {K C} or -trim K, not both" }
if {$perfreq ni {0 1}} { glancel::die "gamma: -perfreq wants 0 or 1, not '$perfreq'" }
if {!$perfreq && ![llength $force] && $trimonly eq ""} {
    glancel::die "gamma: -perfreq 0 needs -force {K C} or -trim K (the trim search needs every trim code)"
}
set rdir [file join $resroot $view]
if {$out eq ""} {
    set out [file join $glancel::root views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv]
}

# ---- complex helpers (lists {re im})
# complex helpers cadd csub cmul cdiv cabs cang: tools/lib.tcl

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
# the trim codes and frequencies the data must hold: all of them, or (-perfreq 0 with -force or
# -trim) the one trim code at 60 GHz
set KS {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}; set NEEDF $FREQS
if {!$perfreq} { set KS [expr {[llength $force] ? [lindex $force 0] : $trimonly}]; set NEEDF 60 }
foreach l [readdat [file join $rdir $cellb.$corner.dat]] {
    switch -- [lindex $l 0] {
        off { lassign $l - k f re im; set YOFF($k,[expr {round($f)}]) [list $re $im] }
        offt { lassign $l - k f re im; set YOFFT($k,[expr {round($f)}]) [list $re $im] }
        on  { lassign $l - m f re im; set YON($m,[expr {round($f)}]) [list $re $im] }
        tt  { lassign $l - c f re im; set YTT($c,[expr {round($f)}]) [list $re $im] }
        default { glancel::die "gamma: rf_cell: unknown record '[lindex $l 0]'" }
    }
}
foreach l [readdat [file join $rdir $lineb.$corner.dat]] {
    switch -- [lindex $l 0] {
        g0 { lassign $l - k u f re im; set G0($k,$u,[expr {round($f)}]) [list $re $im] }
        g  { lassign $l - k p t u f re im; set GT($k,$p,$t,$u,[expr {round($f)}]) [list $re $im] }
        default { glancel::die "gamma: rf_line: unknown record '[lindex $l 0]'" }
    }
}
# completeness: nothing silently skipped
foreach k $KS {
    foreach f $NEEDF {
        if {![info exists YOFF($k,$f)]} { glancel::die "gamma: Y_off(k=$k, $f GHz) missing from the cell data" }
        foreach u {0 1 2} { if {![info exists G0($k,$u,$f)]} { glancel::die "gamma: line run k=$k t2=$u at $f GHz missing" } }
        for {set p 1} {$p <= 32} {incr p} {
            foreach t {1 2} { foreach u {0 1} {
                if {![info exists GT($k,$p,$t,$u,$f)]} { glancel::die "gamma: line run k=$k P=$p t=$t t2=$u f=$f missing" }
            } }
        }
    }
}
for {set m 1} {$m < 256} {incr m} {
    foreach f $NEEDF { if {![info exists YON($m,$f)]} { glancel::die "gamma: Y_on(M=$m, $f GHz) missing" } }
}
# the termination TAR's own off admittance (tuner level) and the selected cell at code 0: all or none
set HAVE_OFFT [info exists YOFFT(0,60)]; set HAVE_ON0 [info exists YON(0,60)]
foreach k $KS {
    foreach f $NEEDF {
        if {$HAVE_OFFT && ![info exists YOFFT($k,$f)]} { glancel::die "gamma: Y_offt(k=$k, $f GHz) missing" }
        if {$HAVE_ON0 && ![info exists YON(0,$f)]} { glancel::die "gamma: Y_on(M=0, $f GHz) missing" }
    }
}
set NTT 64
for {set c 0} {$c < $NTT} {incr c} {
    foreach f $NEEDF { if {![info exists YTT($c,$f)]} { glancel::die "gamma: Y_tt(c=$c, $f GHz) missing" } }
}

# ---- coefficients per (k, f) (Y1 = 0 part) and per (k, P, f)
# complex Gaussian elimination with partial pivoting: rows {c1 .. cn rhs}
proc csolve {rows} {
    set n [llength $rows]
    for {set i 0} {$i < $n} {incr i} {
        set piv $i; set pm 0
        for {set r $i} {$r < $n} {incr r} { set m [cabs [lindex $rows $r $i]]; if {$m > $pm} { set pm $m; set piv $r } }
        if {$pm == 0} { error "singular system" }
        set tmp [lindex $rows $i]; lset rows $i [lindex $rows $piv]; lset rows $piv $tmp
        set pr [lindex $rows $i]; set d [lindex $pr $i]
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $i} continue
            set row [lindex $rows $r]; set fct [cdiv [lindex $row $i] $d]
            if {[cabs $fct] == 0} continue
            for {set c $i} {$c <= $n} {incr c} { lset row $c [csub [lindex $row $c] [cmul $fct [lindex $pr $c]]] }
            lset rows $r $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [cdiv [lindex $rows $i $n] [lindex $rows $i $i]] }
    return $x
}
proc tests {f} {
    set w [expr {2*acos(-1)*$f*1e9}]
    # Y1 tests: t = 1: 100 Ohm, t = 2: 2 fF; Y2 tests: u = 1: 200 Ohm, u = 2: 2 fF
    list {0.01 0.0} [list 0.0 [expr {$w*2e-15}]] {0.005 0.0} [list 0.0 [expr {$w*2e-15}]]
}
# a, c, f from the three Y1 = 0 runs: a + c Y2 - f G Y2 = G
proc coeffs0 {k f} {
    global G0
    lassign [tests $f] y1a y1b y2a y2b
    set rows {}
    foreach u {0 1 2} y2 [list {0 0} $y2a $y2b] {
        set g $G0($k,$u,$f)
        lappend rows [list {1 0} $y2 [cmul {-1 0} [cmul $g $y2]] $g]
    }
    csolve $rows
}
# b, d, e, g from the four runs with Y1 at node P, given a, c, f:
# b Y1 + d Y1 Y2 - e G Y1 - g G Y1 Y2 = G - a - c Y2 + f G Y2
proc coeffs {k p f} {
    global GT C0
    if {![info exists C0($k,$f)]} { set C0($k,$f) [coeffs0 $k $f] }
    lassign $C0($k,$f) a c ff
    lassign [tests $f] y1a y1b y2a y2b
    set rows {}
    foreach t {1 2} y1 [list $y1a $y1b] {
        foreach u {0 1} y2 [list {0 0} $y2a] {
            set g $GT($k,$p,$t,$u,$f)
            set y12 [cmul $y1 $y2]
            set rhs [cadd [csub [csub $g $a] [cmul $c $y2]] [cmul $ff [cmul $g $y2]]]
            lappend rows [list $y1 $y12 [cmul {-1 0} [cmul $g $y1]] [cmul {-1 0} [cmul $g $y12]] $rhs]
        }
    }
    concat [list $a] [csolve $rows] [list $c $ff]
}
# Gamma for trim k, node p (0: tuner off), code m, frequency f, termination code tc
proc gam {k p m f tc} {
    global YON YOFF YOFFT YTT CO C0 HAVE_OFFT HAVE_ON0
    # termination TAR always on: code tc (0..63) biases it at (tc+1)/2 LSB of the DAC
    set y2 [csub $YTT($tc,$f) [expr {$HAVE_OFFT ? $YOFFT($k,$f) : $YOFF($k,$f)}]]
    if {$p == 0 || ($m == 0 && !$HAVE_ON0)} {
        if {![info exists C0($k,$f)]} { set C0($k,$f) [coeffs0 $k $f] }
        lassign $C0($k,$f) a c ff
        return [cdiv [cadd $a [cmul $c $y2]] [cadd {1 0} [cmul $ff $y2]]]
    }
    if {![info exists CO($k,$p,$f)]} { set CO($k,$p,$f) [coeffs $k $p $f] }
    lassign $CO($k,$p,$f) a b d e g c ff
    set y1 [csub $YON($m,$f) $YOFF($k,$f)]
    set y12 [cmul $y1 $y2]
    set num [cadd [cadd $a [cmul $b $y1]] [cadd [cmul $c $y2] [cmul $d $y12]]]
    set den [cadd [cadd {1 0} [cmul $e $y1]] [cadd [cmul $ff $y2] [cmul $g $y12]]]
    cdiv $num $den
}
# phase steps P -> P+1 (deg, wrapped to (-180, 180]); coverage figures. The phases are those of
# the cancellation vector Delta(M,P) = Gamma(M,P) - Gamma(P=0) (the paper's eq. 13): what the
# tuner adds to the tuner-off leakage, so a constant off-state reflection does not ripple them.
proc delta {k p m f tc} { csub [gam $k $p $m $f $tc] [gam $k 0 0 $f $tc] }
proc coverage {k m f tc} {
    set steps {}
    set prev [cang [delta $k 1 $m $f $tc]]
    for {set p 2} {$p <= 32} {incr p} {
        set ph [cang [delta $k $p $m $f $tc]]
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
# the codes the 22 dB grid uses (hand analysis step 5: M = 40 .. 120 over the corners)
set MREF {48 96}
# usable trim codes: the off unit's conductance at 60 GHz <= 250 uS (hand/hand.tcl step 4: above it
# the off cells start to conduct and load the line)
proc usable {k} { global YOFF; expr {[lindex $YOFF($k,60) 0] <= 250e-6} }
proc pick_trim {f {ks {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    global MREF
    set best ""; set bk 0; set bc 0
    foreach k $ks {
        if {![usable $k]} continue
        for {set tc 0} {$tc < $::NTT} {incr tc} {
            set score 0
            foreach mr $MREF {
                lassign [coverage $k $mr $f $tc] steps span wrap gap nonmono
                set score [expr {max($score, $gap + 100*$nonmono)}]
            }
            if {$best eq "" || $score < $best} { set best $score; set bk $k; set bc $tc }
            if {[info exists ::VERB] && $::VERB && $f == 60} {
                lassign [coverage $k 96 $f $tc] steps span wrap gap nonmono
                set mx [tcl::mathfunc::max {*}[lmap d $steps {expr {-$d}}]]; set mn [tcl::mathfunc::min {*}[lmap d $steps {expr {-$d}}]]
                if {$tc % 4 == 0} { puts [format "  k %2d tc %2d span %.1f wrap %.2f steps %.2f..%.2f score %.2f" $k $tc $span $wrap $mn $mx $score] }
            }
        }
    }
    if {$best eq ""} { glancel::die "gamma: no usable trim code among {$ks} at $f GHz (off conductance above 250 uS)" }
    return [list $bk $bc]
}

# ---- 60 GHz table at the picked trim
# -force "K C": use trim K and termination code C (diagnostics; tools/rfcore.tcl -ci 1: the committed
# calibration); -trim K: pick the termination code at trim K
if {[llength $force] == 2} {
    lassign $force kstar tstar
} elseif {$trimonly ne ""} {
    lassign [pick_trim 60 $trimonly] kstar tstar
} else { lassign [pick_trim 60] kstar tstar }
proc write_table {file k tc f title} {
    set s "# $title\nM\tP\tre\tim\n"
    for {set m 0} {$m < 256} {incr m} {
        for {set p 0} {$p <= 32} {incr p} {
            lassign [gam $k $p $m $f $tc] re im
            append s [format "%d\t%d\t%.6f\t%.6f\n" $m $p $re $im]
        }
    }
    glancel::write_atomic $file $s
}
write_table $out $kstar $tstar 60 "$label at 60 GHz, corner $corner, view $view, trim code $kstar, termination code $tstar (tools/gamma.tcl; do not edit)"
if {$perfreq} {
    if {$fdir eq ""} { set fdir [file join $glancel::root build gamma $view] }
    file mkdir $fdir
    foreach f $FREQS {
        lassign [pick_trim $f] kf tf
        write_table [file join $fdir ${corner}_f$f.tsv] $kf $tf $f "Gamma(M,P) at $f GHz, corner $corner, view $view, trim code $kf, termination code $tf"
    }
}

# ---- coverage measures: steps printed at M = 96, widest gap over the codes the grids use
lassign [coverage $kstar 96 60 $tstar] steps span wrap gap nonmono
# step uniformity: largest deviation of a step from the mean step
proc stepdev {steps} {
    set mean [expr {[tcl::mathop::+ {*}$steps]/double([llength $steps])}]
    set d 0
    foreach x $steps { set d [expr {max($d, abs($x - $mean))}] }
    return $d
}
set worstgap $gap; set worstnm $nonmono; set worstdev [stepdev $steps]
foreach m {48 64 128} {
    lassign [coverage $kstar $m 60 $tstar] s2 sp2 w2 g2 n2
    set worstgap [expr {max($worstgap, $g2)}]; set worstnm [expr {max($worstnm, $n2)}]
    set worstdev [expr {max($worstdev, [stepdev $s2])}]
}
set cov "# coverage at 60 GHz, corner $corner, view $view, trim $kstar, termination $tstar; steps at M = 96, widest gap over M = 48..128\n"
set i 1
foreach d $steps { append cov [format "phase_step_%02d_deg = %.4f\n" $i [expr {-$d}]]; incr i }
append cov [format "phase_span_deg = %.4f\nphase_wrap_gap_deg = %.4f\nphase_max_gap_deg = %.4f\nphase_nonmono_steps = %d\nphase_step_dev_deg = %.4f\n" $span $wrap $worstgap $worstnm $worstdev]
glancel::write_atomic [file join $rdir coverage.$corner.txt] $cov

# |Gamma| monotonic in M for every P
set mfail 0
for {set p 1} {$p <= 32} {incr p} {
    set last -1
    for {set m 0} {$m < 256} {incr m} {
        set g [cabs [gam $kstar $p $m 60 $tstar]]
        if {$m > 1 && $g < $last} { incr mfail }
        set last $g
    }
}
set gs "# Gamma table summary, corner $corner, view $view\n"
append gs "trim_code = $kstar\n"
append gs "term_code = $tstar\n"
append gs [format "gamma_mono_fail = %d\n" $mfail]
append gs [format "gamma_max_p1 = %.5f\ngamma_max_p32 = %.5f\ngamma_off_mag = %.5f\n" \
               [cabs [gam $kstar 1 255 60 $tstar]] [cabs [gam $kstar 32 255 60 $tstar]] [cabs [gam $kstar 0 0 60 $tstar]]]
glancel::write_atomic [file join $rdir gamma.$corner.txt] $gs
puts [format "gamma %-5s %-3s trim %2d term %d  span %.1f  wrap %.2f  widest gap %.2f deg (over M)  step dev %.3f  nonmono %d  |G| P1 %.3f P32 %.3f off %.4f  |G|(M) falls %d" \
          $corner $view $kstar $tstar $span $wrap $worstgap $worstdev $worstnm [cabs [gam $kstar 1 255 60 $tstar]] [cabs [gam $kstar 32 255 60 $tstar]] [cabs [gam $kstar 0 0 60 $tstar]] $mfail]
