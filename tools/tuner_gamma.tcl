#!/usr/bin/env tclsh
# Tuner-level Gamma(M,P) table at one corner (issue 6 use cases on the whole tuner): the RF core's
# per-P (bilinear) method of tools/gamma.tcl, with the two effects of the real blocks the RF core's
# table leaves out (cells/tuner/tuner.spice):
#  (a) the steering column loads every TAR base: its output admittance Y_kk at every base, on and off
#      (benches/tuner_yout.spice, ngspice sp analysis on the steering netlist or its extraction with
#      the bias core driving it), and the bias core's itt output on the termination TAR's base;
#      put into the cell and line benches as bench models (conductance + capacitance per output);
#  (b) the bias core's real DAC law: the per-code base current it gives the selected TAR through the
#      steering column, every magnitude and termination code, and its own trim voltages
#      (benches/tuner_law.spice, DC sweeps of the bias netlist or its extraction).
# Then the calibration (trim and termination codes) is picked again, the table is written, checked
# against direct simulations of the whole tuner (benches/tuner_direct.spice) and the use cases rerun:
# cancellation depth (tools/cancel.tcl), phase coverage (tools/gamma.tcl), noise
# (benches/tuner_noise.spice). doc: cells/tuner/gamma_notes.md.
#
#   tclsh tools/tuner_gamma.tcl CORNER ?-view sch|pex? ?-results DIR? ?-mstep N? ?-valid LIST?
#         ?-noise 0|1? ?-freq 0|1? ?-j N? ?-lawscale X? ?-steer FILE? ?-tcal K? ?-iter N?
# -view pex: RF core cells build/pex/rfcore_cells_pex.spice (make pex), steering
#   build/steer/pex/steer_pex.spice (make steer-pex), bias core build/pex/bias_pex.spice (make
#   bias-pex) when it exists; without it the schematic bias core is used and the results and the
#   table header say so (never silently).
# -results DIR: results in DIR/<view>/, the table in DIR/<view>/tuner_table.<corner>.tsv; without
#   it results go to build/results_tuner/<view>/ and the table to views/gamma/tuner_<corner>.tsv
#   (sch) or views/gamma/tuner_pex_<corner>.tsv (pex).
# -mstep N: magnitude codes 0, N, 2N, .., 255 simulated, the others interpolated linearly in the
#   cell admittance (short CI form; default 1: every code).
# -valid LIST: (M,P) pairs for the direct check, flat list "M P M P ..." (default 8 pairs; "" skips).
# -lawscale X: planted fault: the bias core's per-code currents scaled by X (not the netlist).
# -steer FILE: another steering netlist (planted faults).
# -ttiso 1: what-if, not the netlist: the bias core's termination output (itt) reaching btt through an
#   isolation resistor as the steering's outputs do (the steering's on-state output model on btt).
# -tcal K: first guess of the trim code (default: the RF core's table at this corner and view).
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]

proc usage {} { glancel::die "usage: tuner_gamma.tcl CORNER ?-view sch|pex? ?-results DIR? ?-mstep N? ?-valid LIST? ?-noise 0|1? ?-freq 0|1? ?-j N? ?-lawscale X? ?-steer FILE? ?-tcal K? ?-iter N?" }
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} usage
set corner [lindex $argv 0]
if {[catch {corners::get $corner} e]} { glancel::die $e }
set view sch; set resdir ""; set mstep 1; set dofreq 1; set donoise 1; set nj 2; set lawscale 1.0
set steerfile ""; set tcal ""; set maxiter 2; set TTISO 0; set LAWMISS {}
set valid {255 16 128 1 96 32 64 8 48 24 200 12 32 30 0 0}
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -view { set view $v } -results { set resdir [file normalize $v] } -mstep { set mstep $v }
        -valid { set valid $v } -noise { set donoise $v } -freq { set dofreq $v } -j { set nj $v }
        -lawscale { set lawscale $v } -steer { set steerfile [file normalize $v] } -tcal { set tcal $v }
        -iter { set maxiter $v } -ttiso { set TTISO $v }
        default usage
    }
}
if {$view ni {sch pex}} { glancel::die "unknown view '$view'" }
if {![string is integer -strict $mstep] || $mstep < 1 || $mstep > 255} { glancel::die "bad -mstep '$mstep'" }
if {[llength $valid] % 2 || [llength $valid] > 16} { glancel::die "-valid: up to 8 pairs 'M P'" }
set R $glancel::root
set tcl [info nameofexecutable]
set T0 [clock milliseconds]
set committed [expr {$resdir eq ""}]
if {$committed} { set resdir [file join $R build results_tuner] }
set rdir [file join $resdir $view]
file mkdir $rdir
set gdir [file join $R build tuner $view [file tail $resdir]]
file mkdir $gdir
if {$committed} {
    set table [file join $R views gamma tuner_[expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv]
} else {
    set table [file join $rdir tuner_table.$corner.tsv]
}
set fdir [file join $gdir freq]

proc say {msg} { puts $msg; flush stdout }
# run commands, at most nj at once; each a list; returns when all are done; dies on any failure
proc runpar {cmds} {
    global nj
    set t [clock milliseconds]
    set pending $cmds; set running {}; set fail ""
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $nj} {
            set c [lindex $pending 0]; set pending [lrange $pending 1 end]
            set fh [open "|[list {*}$c] 2>@1" r]
            lappend running $fh
            set ::OUT($fh) ""
        }
        after 200
        set still {}
        foreach fh $running {
            fconfigure $fh -blocking 0
            append ::OUT($fh) [read $fh]
            if {[eof $fh]} {
                fconfigure $fh -blocking 1
                if {[catch {close $fh} e]} { append fail "[string trim $::OUT($fh)]\n$e\n" } else { puts -nonewline $::OUT($fh) }
            } else { lappend still $fh }
        }
        set running $still
    }
    if {$fail ne ""} { glancel::die "tuner_gamma: $fail" }
    say [format "  (%.0f s)" [expr {([clock milliseconds]-$t)/1000.0}]]
}
proc step {args} {
    set t [clock milliseconds]
    if {[catch {exec {*}$args 2>@1} out]} { regsub {\nchild process exited abnormally$} $out {} out; glancel::die $out }
    say "$out  ([format %.0f [expr {([clock milliseconds]-$t)/1000.0}]] s)"
}

# ---------------------------------------------------------------- netlists of the view
set gen [file join $R build gen]
set tar [file join $R cells tar tar.spice]
set notes {}
if {$view eq "sch"} {
    set line [file join $gen line31.spice]
    step $tcl [file join $R tools gen_line.tcl] -o $line
    set rfcells [file join $R cells rfcore rfcore.spice]
    set rfwrap {}
    set steer [file join $R cells steer steer.spice]
    set bias [file join $R cells bias bias.spice]
} else {
    set line [file join $gen line31_pex.spice]
    step $tcl [file join $R tools gen_line.tcl] -stub_ff 0 -stub_rf_ff 0 -stub_nt_ff 0 -o $line
    set pex0 [file join $R build pex rfcore_cells_pex.spice]
    if {![file exists $pex0]} { glancel::die "tuner_gamma: no extracted RF core $pex0 (run make pex)" }
    # the kit's post-layout switch on every poly resistor, as tools/rfcore.tcl does
    set rfcells [file join $gdir rfcore_cells_pex.postsim.spice]
    glancel::postsim_copy $pex0 $rfcells tuner_gamma
    # the rfcore wrapper (cells on the ladder) without the schematic's rfcore_cells, for the whole tuner
    set fh [open [file join $R cells rfcore rfcore.spice]]; set t [read $fh]; close $fh
    if {![regexp {(\.subckt rfcore rf .*?\.ends rfcore)} $t -> w]} { glancel::die "tuner_gamma: no subckt rfcore in cells/rfcore/rfcore.spice" }
    set rfwrap [file join $gdir rfcore_wrap.spice]
    glancel::write_atomic $rfwrap "* rfcore (cells on the ladder) from cells/rfcore/rfcore.spice, for the extracted cells\n$w\n"
    set steer [file join $R build steer pex steer_pex.spice]
    if {![file exists $steer]} { glancel::die "tuner_gamma: no extracted steering column $steer (run make steer-pex)" }
    set bias [file join $R build pex bias_pex.spice]
    if {![file exists $bias]} {
        set bias [file join $R cells bias bias.spice]
        lappend notes "FALLBACK: no extracted bias core (build/pex/bias_pex.spice, make bias-pex): the schematic bias core is used"
        say "tuner_gamma: NOTE [lindex $notes end]"
    }
}
if {$steerfile ne ""} { set steer $steerfile; lappend notes "steering netlist [file tail $steerfile]" }
if {$lawscale != 1.0} { lappend notes "law scaled by $lawscale (planted fault)" }
if {$TTISO} { lappend notes "WHAT-IF: termination output through an isolation resistor (not the netlist)"; if {$committed} { glancel::die "-ttiso is a what-if: give -results DIR" } }
set rb [list $tcl [file join $R tools run_bench.tcl]]
set res [list -results $resdir -view $view]

# ---------------------------------------------------------------- first guess of the calibration
if {$tcal eq ""} {
    set t0 [file join $R views gamma [expr {$view eq "pex" ? "pex_" : ""}]$corner.tsv]
    set tcal 8; set ccal 32
    if {[file exists $t0]} {
        set fh [open $t0]; gets $fh h; close $fh
        regexp {trim code (\d+), termination code (\d+)} $h -> tcal ccal
    }
} else { set ccal 32 }
set mref 128

proc readdat {f} {
    if {![file exists $f]} { glancel::die "tuner_gamma: missing $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    split [string trim $t] \n
}


# ---- complex helpers (lists {re im}) and the line's Z data -> rf_line records
# complex helpers cadd csub cmul cdiv cabs cang: tools/lib.tcl
# solve the 3 x 3 complex system A x = b (Cramer)
proc cdet3 {a} {
    lassign $a r0 r1 r2
    lassign $r0 a00 a01 a02; lassign $r1 a10 a11 a12; lassign $r2 a20 a21 a22
    set t1 [cmul $a00 [csub [cmul $a11 $a22] [cmul $a12 $a21]]]
    set t2 [cmul $a01 [csub [cmul $a10 $a22] [cmul $a12 $a20]]]
    set t3 [cmul $a02 [csub [cmul $a10 $a21] [cmul $a11 $a20]]]
    cadd [csub $t1 $t2] $t3
}
# Gamma (50 Ohm) at port 1 of the 3-port with open-port Z matrix z (3 x 3, rows of {re im}) when
# admittances y1 and y2 load ports 2 and 3: V = Z I, I = (I_in, -y1 V2, -y2 V3) -> (1 + Z D) V = Z e1
proc gam3 {z y1 y2} {
    set d [list {0 0} $y1 $y2]
    set a {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set v [cmul [lindex $z $i $j] [lindex $d $j]]
            if {$i == $j} { set v [cadd $v {1 0}] }
            lappend row $v
        }
        lappend a $row
    }
    set b [list [lindex $z 0 0] [lindex $z 1 0] [lindex $z 2 0]]
    # V1 by Cramer: replace column 0 of a by b
    set a1 $a
    for {set i 0} {$i < 3} {incr i} { lset a1 $i 0 [lindex $b $i] }
    set zin [cdiv [cdet3 $a1] [cdet3 $a]]
    cdiv [csub $zin {50 0}] [cadd $zin {50 0}]
}
# the rf_line records (g0 k t2 f re im / g k P t t2 f re im) from the Z data of benches/tuner_line.spice
proc zline_to_g {zfile gfile} {
    foreach l [readdat $zfile] {
        if {[lindex $l 0] ne "z"} continue
        if {[llength $l] != 16} { glancel::die "tuner_gamma: bad line Z record '$l'" }
        lassign $l - k p f z11r z11i z12r z12i z22r z22i z13r z13i z23r z23i z33r z33i
        set z11 [list $z11r $z11i]; set z12 [list $z12r $z12i]; set z22 [list $z22r $z22i]
        set z13 [list $z13r $z13i]; set z23 [list $z23r $z23i]; set z33 [list $z33r $z33i]
        set Z($k,$p,[expr {round($f)}]) [list [list $z11 $z12 $z13] [list $z12 $z22 $z23] [list $z13 $z23 $z33]]
    }
    set out {}
    for {set k 0} {$k < 16} {incr k} {
        foreach f {57 58 59 60 61 62 63 64} {
            set w [expr {2*acos(-1)*$f*1e9}]
            # the test admittances of tools/gamma.tcl (proc tests)
            set y1s [list 1 {0.01 0.0} 2 [list 0.0 [expr {$w*2e-15}]]]
            set y2s [list 0 {0 0} 1 {0.005 0.0} 2 [list 0.0 [expr {$w*2e-15}]]]
            for {set p 1} {$p <= 32} {incr p} {
                if {![info exists Z($k,$p,$f)]} { glancel::die "tuner_gamma: line Z at k=$k P=$p $f GHz missing in $zfile" }
                set z $Z($k,$p,$f)
                if {$p == 1} {
                    foreach {u y2} $y2s {
                        lassign [gam3 $z {0 0} $y2] gr gi
                        lappend out [format "g0 %d %d %d %.12g %.12g" $k $u $f $gr $gi]
                    }
                }
                foreach {t y1} $y1s {
                    foreach {u y2} [lrange $y2s 0 3] {
                        lassign [gam3 $z $y1 $y2] gr gi
                        lappend out [format "g %d %d %d %d %d %.12g %.12g" $k $p $t $u $f $gr $gi]
                    }
                }
            }
        }
    }
    glancel::write_atomic $gfile "[join $out \n]\n"
}

# piecewise-linear interpolation of the sampled law (array name in the caller) over codes lo..hi,
# in log(code + off) (off = 0: magnitude, code 0 taken as sampled; off = 1: termination) and log of
# the value for currents (arrays whose name starts with SI), linear in the value otherwise; codes in
# the list 'skip' are left out of the samples (hold-out check). Returns a dict code -> value.
proc lawfit {arrname lo hi skip {off 0}} {
    upvar 1 $arrname A
    set codes [lsort -integer [array names A]]
    set codes [lmap c $codes { if {$c in $skip} continue; set c }]
    set logv [string match SI* $arrname]
    set out {}
    for {set m $lo} {$m <= $hi} {incr m} {
        if {[info exists A($m)] && $m ni $skip} { dict set out $m $A($m); continue }
        set a ""; set b ""
        foreach c $codes { if {$c + $off > 0 && $c < $m} { set a $c }; if {$c > $m && $b eq ""} { set b $c } }
        if {$a eq "" || $b eq ""} { error "lawfit: code $m outside the samples of $arrname" }
        set t [expr {(log($m+$off) - log($a+$off))/(log($b+$off) - log($a+$off))}]
        if {$logv} {
            dict set out $m [expr {exp(log($A($a)) + $t*(log($A($b)) - log($A($a))))}]
        } else {
            dict set out $m [expr {$A($a) + $t*($A($b) - $A($a))}]
        }
    }
    return $out
}


# run a bench; if ngspice fails on operating points that do not converge (the run then has no result
# file), take its DATA lines from the log, drop the incomplete ones and return them as missing
# {record code} pairs (the caller interpolates or dies); any other failure stops the run
proc run_tolerant {cmd bench} {
    global rdir view corner
    set dat [file join $rdir $bench.$corner.dat]
    if {![catch {exec {*}$cmd 2>@1} out]} { say $out; return {} }
    set log [file join $::R build run [file tail [file dirname $rdir]] $view $bench $corner ngspice.log]
    if {![regexp {did not converge|op failed|timestep too small|gmin|singular|not a finite number} $out] || ![file exists $log]} { error "tuner_gamma: $out" }
    set fh [open $log]; set t [read $fh]; close $fh
    set d ""; set miss {}
    foreach l [split $t \n] {
        if {![regexp {^DATA\s+(.*)$} $l -> r]} continue
        set r [string trim $r]
        set ok 1; foreach x [lrange $r 1 end] { if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { set ok 0 } }
        if {$ok && [llength $r] >= 3} { append d "$r\n" } elseif {[lrange $r 0 1] ni $miss} { lappend miss [lrange $r 0 1] }
    }
    glancel::write_atomic $dat $d
    say "$bench $corner $view: operating points that did not converge, left out: $miss"
    return $miss
}

# ---------------------------------------------------------------- one pass at trim code tcal
proc onepass {tcal ccal} {
    global rb res rdir gdir corner view tar steer bias rfcells line mref mstep lawscale tcl R fdir table notes nj
    say "tuner_gamma $corner $view: pass at trim code $tcal, termination code $ccal"
    # (b) the law: DC sweeps of the bias core with the steering column and the TAR loads
    # an operating point that does not converge (ngspice: gmin, source stepping and the transient
    # start all failed) leaves its code out: the run then fails, and its DATA lines are read from the
    # log; the interpolation uses the other samples and the missing codes are named in the results
    set lawcmd [list {*}$rb tuner_law $corner {*}$res -dut $tar -dut $steer -dut $bias \
        -param tcal=$tcal -param ccal=$ccal -param mref=$mref]
    set lawdat [file join $rdir tuner_law.$corner.dat]
    if {[catch {run_tolerant $lawcmd tuner_law} mm]} { glancel::die $mm }
    lappend ::LAWMISS {*}$mm
    foreach l [readdat $lawdat] {
        switch -- [lindex $l 0] {
            law   { lassign $l - m a v ie idac it; set m [expr {int(round($m))}]; set SIL($m) [expr {$a*1e-6}]; set SVB($m) $v; set SIT($m) [expr {$it*1e-6}] }
            tlaw  { lassign $l - c a v it; set c [expr {int(round($c))}]; set SITL($c) [expr {$a*1e-6}]; set SVBT($c) $v }
            vtrim { lassign $l - k v; set SVT([expr {int(round($k))}]) $v }
        }
    }
    foreach {arr need} {SIL {0 1 255} SITL {0 63} SVT {0 1 15}} {
        foreach c $need { if {![info exists ${arr}($c)]} { glancel::die "tuner_gamma: law sample $arr code $c missing (no converged operating point)" } }
    }
    # a trim code without a converged operating point: linear between its neighbours
    for {set k 1} {$k < 15} {incr k} { if {![info exists SVT($k)]} {
        set a [expr {$k-1}]; set b [expr {$k+1}]
        while {![info exists SVT($a)]} { incr a -1 }; while {![info exists SVT($b)]} { incr b }
        set SVT($k) [expr {$SVT($a) + ($SVT($b)-$SVT($a))*double($k-$a)/($b-$a)}]
    } }
    if {![info exists SVB($mref)]} { set SVB($mref) [dict get [lawfit SVB 0 255 {}] $mref] }
    # the codes between the samples: currents and base voltages piecewise linear in log(I) and V vs
    # log(code) (magnitude: log M, termination: log(c+1): both DACs are linear in current); the trim
    # bus by superposition of its four binary bits. Check: the held-out samples M = 48, 160 against
    # the interpolation of their neighbours, trim code 15 against the sum of its bits.
    set IL [lawfit SIL 0 255 {}]; set VB [lawfit SVB 0 255 {}]; set IT [lawfit SIT 0 255 {}]
    set ho 0
    foreach mh {48 160} {
        if {![info exists SIL($mh)]} continue
        set d [lawfit SIL 0 255 $mh]
        set e [expr {abs([dict get $d $mh] - $SIL($mh))/($SIL(255)/255.0)}]
        set ho [expr {max($ho,$e)}]
    }
    set ITL [lawfit SITL 0 63 {} 1]; set VBT [lawfit SVBT 0 63 {} 1]
    set VT {}
    for {set k 0} {$k < 16} {incr k} { dict set VT $k $SVT($k) }
    # the trim bus against a straight line through codes 1 and 15 (how far its bits are from
    # superposing; every code is simulated, this is for the record)
    set vterr 0
    for {set k 1} {$k < 16} {incr k} {
        set v [expr {$SVT(1) + ($SVT(15)-$SVT(1))*($k-1)/14.0}]
        set vterr [expr {max($vterr, abs($v - $SVT($k))*1e3)}]
    }
    if {$lawscale != 1.0} {
        dict for {m v} $IL { dict set IL $m [expr {$v*$lawscale}] }
        dict for {c v} $ITL { dict set ITL $c [expr {$v*$lawscale}] }
    }
    set ::LAWCHK [list $ho $vterr]
    # (a) the blocks' output admittances at the TAR bases, at the law's base voltages
    set vbon [dict get $VB $mref]; set vboff [dict get $VT $tcal]; set vbtt [dict get $VBT $ccal]
    runpar [list [list {*}$rb tuner_yout $corner {*}$res -dut $steer -dut $bias -dut $tar \
        -param tcal=$tcal -param ccal=$ccal -param mref=$mref -param vbon=$vbon -param vboff=$vboff -param vbtt=$vbtt]]
    set mut 0
    foreach l [readdat [file join $rdir tuner_yout.$corner.dat]] {
        switch -- [lindex $l 0] {
            ys { lassign $l - st k f re im; set YS($st,$k,[expr {round($f)}]) [list $re $im] }
            mutual { set mut [lindex $l 1] }
        }
    }
    # the bench models: G + j w C per output, fitted at 60 GHz; the fit's worst residual over 57-64 GHz
    set w60 [expr {2*acos(-1)*60e9}]
    set fitres 0
    proc ::gc {y} { global w60; lassign $y g b; list $g [expr {$b/(2*acos(-1)*60e9)}] }
    set mods ""
    foreach {name st k} {ys_on on 1 ys_off off 1 ys_itt itt 33} {
        if {![info exists YS($st,$k,60)]} { glancel::die "tuner_gamma: no $st admittance at output $k" }
    }
    set lineports ""; set linebody ""
    for {set k 1} {$k <= 32} {incr k} {
        # outputs without a port of their own take the nearest measured output's admittance
        set km ""
        foreach cand [lsort -integer [lmap x [array names YS off,*,60] {lindex [split $x ,] 1}]] {
            if {$km eq "" || abs($cand-$k) < abs($km-$k)} { set km $cand }
        }
        if {$km eq ""} { glancel::die "tuner_gamma: no off admittance measured" }
        lassign [gc $YS(off,$km,60)] g c
        if {$g <= 0 || $c < 0} { glancel::die "tuner_gamma: output $k off: G = $g S, C = $c F (not passive; the model would not hold)" }
        append lineports " b$k"
        append linebody [format "Rg%d b%d x%d %.6g\nCb%d x%d gnd 1n\nCc%d b%d gnd %.6g\n" $k $k $k [expr {1.0/$g}] $k $k $k $k $c]
        set GOFF($k) $g; set COFF($k) $c
    }
    foreach {st k} [concat {on 1 itt 33} [lrange {off 1 off 2 off 16 off 32} 0 end]] {
        lassign [gc $YS($st,$k,60)] g c
        foreach f {57 58 59 60 61 62 63 64} {
            set wf [expr {2*acos(-1)*$f*1e9}]
            lassign $YS($st,$k,$f) yr yi
            set e [expr {hypot($yr-$g, $yi-$wf*$c)/hypot($yr,$yi)}]
            set fitres [expr {max($fitres,$e)}]
        }
    }
    set mods "* bench models of the blocks' small-signal output admittance at the TAR bases (tools/tuner_gamma.tcl,\n"
    append mods "* from benches/tuner_yout.spice at $corner, view $view, trim $tcal, termination $ccal, M $mref):\n"
    append mods "* one conductance (behind an ideal 1 nF DC block) and one capacitance to ground, fitted at 60 GHz;\n"
    append mods [format "* worst relative residual of the fit over 57-64 GHz %.3g; largest neighbour mutual |Y_jk|/|Y_kk| %.3g (not modelled)\n" $fitres $mut]
    append mods "* and the bias core's law: il<M> (isel, A), itl<c> (itt, A), vt<k> (trim bus, V), vtcal\n"
    foreach {name st k} {ys_on on 1 ys_off off 1 ys_itt itt 33} {
        # what-if -ttiso 1: the termination output reaches btt through an isolation resistor like the
        # steering's (modelled by the steering's own on-state output admittance)
        if {$name eq "ys_itt" && $::TTISO} { set st on; set k 1 }
        lassign [gc $YS($st,$k,60)] g c
        if {$g <= 0 || $c < 0} { glancel::die "tuner_gamma: $name: G = $g S, C = $c F (not passive)" }
        append mods [format ".subckt %s b gnd\nRg b x %.6g\nCb x gnd 1n\nCc b gnd %.6g\n.ends %s\n" $name [expr {1.0/$g}] $c $name]
    }
    append mods ".subckt ys_line$lineports gnd\n$linebody.ends ys_line\n"
    set p ""
    dict for {m v} $IL { append p [format " il%d=%.8g" $m $v] }
    dict for {c v} $ITL { append p [format " itl%d=%.8g" $c $v] }
    dict for {k v} $VT { append p [format " vt%d=%.6g" $k $v] }
    append p [format " vtcal=%.6g" [dict get $VT $tcal]]
    foreach chunk [regexp -all -inline {(?: \S+){1,12}} $p] { append mods ".param$chunk\n" }
    set blocks [file join $gdir blocks.$corner.spice]
    glancel::write_atomic $blocks $mods
    # the cell and line benches with the models and the law, two at once
    runpar [list [list {*}$rb tuner_line $corner {*}$res -dut $tar -dut $rfcells -dut $line -dut $blocks]]
    if {[catch {run_tolerant [list {*}$rb tuner_cell $corner {*}$res -dut $tar -dut $blocks -param mstep=$mstep] tuner_cell} cmiss]} { glancel::die $cmiss }
    foreach mc $cmiss {
        if {[lindex $mc 0] ni {on tt}} { glancel::die "tuner_gamma: cell bench: $mc did not converge (no interpolation for it)" }
        lappend ::LAWMISS "cell:$mc"
    }
    zline_to_g [file join $rdir tuner_line.$corner.dat] [file join $rdir tuner_lineg.$corner.dat]
    # codes not simulated (-mstep > 1) or without a converged operating point: the cell admittance
    # interpolated linearly in the code between its simulated neighbours
    if {$mstep > 1 || [llength $cmiss]} {
        set f [file join $rdir tuner_cell.$corner.dat]
        set rows [readdat $f]; set out {}
        foreach l $rows {
            if {[lindex $l 0] in {on tt}} { lassign $l r m fq re im; set ON($r,$m,[expr {round($fq)}]) [list $re $im] } else { lappend out $l }
        }
        foreach {r top} {on 255 tt 63} {
            set have [lsort -integer -unique [lmap k [array names ON $r,*,60] {lindex [split $k ,] 1}]]
            if {![llength $have]} { glancel::die "tuner_gamma: no $r records" }
            for {set m 0} {$m <= $top} {incr m} {
                set lo ""; set hi ""
                foreach h $have { if {$h <= $m} { set lo $h }; if {$h >= $m && $hi eq ""} { set hi $h } }
                if {$lo eq ""} { set lo $hi }; if {$hi eq ""} { set hi $lo }
                foreach fq {57 58 59 60 61 62 63 64} {
                    lassign $ON($r,$lo,$fq) ar ai; lassign $ON($r,$hi,$fq) br bi
                    set t [expr {$hi == $lo ? 0.0 : double($m-$lo)/($hi-$lo)}]
                    lappend out [format "%s %d %d %.9g %.9g" $r $m $fq [expr {$ar+$t*($br-$ar)}] [expr {$ai+$t*($bi-$ai)}]]
                }
            }
        }
        glancel::write_atomic $f "[join $out \n]\n"
    }
    set label "Glancel tuner-level Gamma(M,P) (real bias core law and steering loading[expr {[llength $notes] ? "; [join $notes {; }]" : ""}])"
    step $tcl [file join $R tools gamma.tcl] $corner -view $view -results [file dirname $rdir] -cell tuner_cell -line tuner_lineg \
        -fdir $fdir -out $table -label $label
    set g [glancel::read_results [file join $rdir gamma.$corner.txt]]
    # steering loading seen at the emitter: off cell with and without the steering column (60 GHz)
    foreach l [readdat [file join $rdir tuner_cell.$corner.dat]] {
        if {[lindex $l 0] in {off offt} && round([lindex $l 2]) == 60} { set Y0([lindex $l 0],[lindex $l 1]) [lrange $l 3 4] }
    }
    set k [dict get $g trim_code]
    lassign $Y0(off,$k) a b; lassign $Y0(offt,$k) c d
    set dc [expr {($b-$d)/(2*acos(-1)*60e9)*1e15}]; set dg [expr {($a-$c)*1e6}]
    return [list $g $IT $dc $dg $fitres $mut $VB]
}

set iter 0
while 1 {
    lassign [onepass $tcal $ccal] g IT dcoff dgoff fitres mut VB
    incr iter
    set kstar [dict get $g trim_code]; set cstar [dict get $g term_code]
    if {$kstar == $tcal || $iter >= $maxiter} break
    say "tuner_gamma $corner $view: calibration picked trim $kstar (the law was read at $tcal): again at $kstar"
    set tcal $kstar; set ccal $cstar
}
set calnote [expr {$kstar == $tcal ? "" : " (law read at trim $tcal: not converged)"}]

# ---------------------------------------------------------------- law figures
set T [expr {[dict get [corners::get $corner] temp] + 273.15}]
set itfs [expr {[dict get $IT 255]*1e6}]
set iideal [expr {3e-3*$T/300.15*1e6}]
set meff [expr {255.0*$itfs/$iideal}]
# the code whose transport current is nearest 1 mA (noise, I_BIAS = 1 mA)
set m1 1; set best 1e9
dict for {m it} $IT { set it [expr {$it*1e6}]; if {abs($it-1000.0) < $best} { set best [expr {abs($it-1000.0)}]; set m1 $m } }

# ---------------------------------------------------------------- validation against the whole tuner
set vres ""
set nv [expr {[llength $valid]/2}]
set duts [list -dut $tar -dut $rfcells]
if {$rfwrap ne ""} { lappend duts -dut $rfwrap }
lappend duts -dut $line -dut $steer -dut $bias -dut [file join $R cells tuner tuner.spice]
set jobs {}
if {$nv > 0} {
    # split the pairs over nj runs
    set per [expr {int(ceil(double($nv)/$nj))}]
    set part 0
    for {set i 0} {$i < $nv} {incr i $per} {
        set ps [list -param npair=[expr {min($per, $nv-$i)}]]
        set n 1
        for {set j $i} {$j < min($i+$per,$nv)} {incr j} {
            lappend ps -param vm$n=[lindex $valid [expr {2*$j}]] -param vp$n=[lindex $valid [expr {2*$j+1}]]
            incr n
        }
        lappend jobs [list {*}$rb tuner_direct $corner {*}$res {*}$duts -tag v$part -param tcode=$kstar -param ccode=$cstar {*}$ps]
        incr part
    }
}
if {$donoise} {
    lappend jobs [list {*}$rb tuner_noise $corner {*}$res {*}$duts -param mcode=$m1 -param tcode=$kstar -param ccode=$cstar]
}
# one at a time, each tolerant of an operating point that does not converge (that point is left out)
set dmiss {}
if {[llength $jobs]} {
    say "tuner_gamma $corner $view: whole-tuner direct check at $nv (M,P) points[expr {$donoise ? ", noise at M = $m1" : ""}]"
    foreach j $jobs {
        set bench [lindex $j 2]
        set ti [lsearch $j -tag]; if {$ti >= 0} { append bench -[lindex $j [expr {$ti+1}]] }
        if {[catch {run_tolerant $j $bench} mm]} { lappend dmiss "$bench failed" } else { foreach x $mm { lappend dmiss "$bench:$x" } }
    }
}
if {[llength $dmiss]} { lappend notes "direct/noise points without a converged operating point (left out): $dmiss" }
set fh [open $table]
while {[gets $fh l] >= 0} { if {[regexp {^(\d+)\t(\d+)\t(\S+)\t(\S+)$} $l -> m p re im]} { set G($m,$p) [list $re $im] } }
close $fh
set worst 0; set npt 0; set vl ""
foreach f [glob -nocomplain [file join $rdir tuner_direct-v*.$corner.dat]] {
    foreach l [readdat $f] {
        if {[llength $l] < 6} continue
        lassign $l tag m p fq re im
        if {$tag ne "tuner" || round($fq) != 60} continue
        set m [expr {int(round($m))}]; set p [expr {int(round($p))}]
        lassign $G($m,$p) tr ti
        set e [expr {hypot($re-$tr,$im-$ti)}]
        append vl [format "# M %3d P %2d  table %+.4f%+.4fj  direct %+.4f%+.4fj  |d| %.5f\n" $m $p $tr $ti $re $im $e]
        set worst [expr {max($worst,$e)}]; incr npt
    }
}
if {[llength $LAWMISS]} { lappend notes "law samples without a converged operating point (left out of the interpolation): $LAWMISS" }
set sum "# tools/tuner_gamma.tcl $corner $view: trim $kstar, termination $cstar$calnote; [join $notes {; }]\n"
append sum "# law: I_T(255) = [format %.1f $itfs] uA (ideal law [format %.1f $iideal] uA); code nearest I_T = 1 mA: $m1\n"
append sum [format "# bench models: fit residual %.3g, neighbour mutual %.3g\n" $fitres $mut]
append sum $vl
lassign $::LAWCHK lawho vterr
append sum [format "tuner_law_interp_lsb = %.4f\ntuner_vtrim_sup_mv = %.4f\ntuner_model_fit_rel = %.5f\ntuner_model_mutual = %.5f\n" $lawho $vterr $fitres $mut]
append sum [format "tuner_meff_255 = %.4f\ntuner_it_fs_ua = %.3f\ntuner_steer_dcoff_ff = %.5f\ntuner_steer_dgoff_us = %.4f\n" $meff $itfs $dcoff $dgoff]
if {$npt > 0} { append sum [format "tuner_valid_err = %.6f\ntuner_valid_points = %d\n" $worst $npt] }
glancel::write_atomic [file join $rdir tuner_gamma.$corner.txt] $sum
# the direct runs' own result files carry direct_points: keep them out of the checker's folder
foreach f [glob -nocomplain [file join $rdir tuner_direct-v*.$corner.txt]] { file rename -force $f [file join $gdir [file tail $f]] }

# ---------------------------------------------------------------- use cases
step $tcl [file join $R tools cancel.tcl] $corner -view $view -table $table -results $resdir -freq $dofreq -fdir $fdir
set cov [glancel::read_results [file join $rdir coverage.$corner.txt]]
set can [glancel::read_results [file join $rdir cancel.$corner.txt]]
set line [format "TUNER %-5s %-3s trim %2d term %2d | M_eff(255) %.1f | steer dC_off %+.3f fF dG_off %+.1f uS | depth22 worst %.2f dB | gap %.2f deg span %.1f | valid %s" \
    $corner $view $kstar $cstar $meff $dcoff $dgoff [dict get $can depth22_worst_db] [dict get $cov phase_max_gap_deg] [dict get $cov phase_span_deg] \
    [expr {$npt ? [format "%.4f (%d pts)" $worst $npt] : "-"}]]
if {$donoise && [file exists [file join $rdir tuner_noise.$corner.txt]]} {
    set nz [glancel::read_results [file join $rdir tuner_noise.$corner.txt]]
    append line [format " | noise on %.0f off %.0f pV/rtHz" [dict get $nz noise_on_pv] [dict get $nz noise_off_pv]]
}
say "$line | [format %.0f [expr {([clock milliseconds]-$T0)/1000.0}]] s"
