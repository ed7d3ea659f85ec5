#!/usr/bin/env tclsh
# The tuner's datasheet (issue 8): Markdown with PNG figures, every table and figure made here from
# the flow's results (gnuplot for the plots, KLayout for the layout render), nothing by hand.
#   tclsh tools/datasheet.tcl ?-view sch|pex? ?-corners typ,slow,fast? ?-out FILE? ?-img DIR?
#                             ?-results DIR? ?-mcresults DIR?
# -mcresults: where the Monte Carlo result (sch/bias_mc.C.dat) is read (default the results folder;
# the quick typ datasheet of 'make' runs a shorter Monte Carlo aside, the caption gives the count).
# Defaults: -view sch, -corners typ,slow,fast, -out doc/datasheet.md, -img doc/img.
# -view selects the RF core's results (Gamma table, cancellation, phase steps, noise) and the wake
# transient; the magnitude DNL is always the schematic's (the mismatch Monte Carlo runs there).
# Every input must be there: a missing one is named with the make target that writes it, and the
# script stops (exit 1) without writing the datasheet. Each PNG must stay under 150 kB.
# Inputs (R = the results folder, V = the view):
#   views/gamma/<typ.tsv|pex_typ.tsv>           Gamma(M,P) at typ            make / make rfcore
#   R/V/cancel.typ.dat                          depth per leakage phasor     make / make rfcore
#   R/V/coverage.C.txt, R/V/rf_noise.C.txt      phase steps, noise           make rfcore
#   R/V/bias_wake.C.dat, R/sch/bias_dc.C.dat, R/sch/bias_mc.C.dat, R/V/bias_power.C.txt   make bias
#   build/layout/rfcore_cells.gds (make layout); build/tuner/tuner.gds when it exists
#   tools/check.tcl -md: the specification table from spec/spec.tcl and every result in R
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root corners corners.tcl]
source [file join $glancel::root spec spec.tcl]
source [file join $glancel::root spec design.tcl]
set R $glancel::root
proc usage {} { glancel::die "usage: datasheet.tcl ?-view sch|pex? ?-corners typ,slow,fast? ?-out FILE? ?-img DIR? ?-results DIR? ?-mcresults DIR?" }
set view sch; set corners {typ slow fast}; set out [file join $R doc datasheet.md]; set img [file join $R doc img]
set resroot [file join $R build results]; set mcroot ""
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    switch -- $k {
        -view { set view $v } -corners { set corners [split $v ,] } -out { set out [file normalize $v] }
        -img { set img [file normalize $v] } -results { set resroot [file normalize $v] } -mcresults { set mcroot [file normalize $v] } default usage
    }
}
if {$mcroot eq ""} { set mcroot $resroot }
if {$view ni {sch pex}} { glancel::die "datasheet: unknown view '$view' (sch or pex)" }
foreach c $corners { if {[catch {corners::get $c} e]} { glancel::die "datasheet: $e" } }
if {"typ" ni $corners} { glancel::die "datasheet: the corners must include typ" }
if {[auto_execok gnuplot] eq ""} { glancel::die "datasheet: gnuplot not found (make datasheet installs gnuplot-nox)" }
set W [file join $R build datasheet]
file mkdir $W $img
set vname [expr {$view eq "pex" ? "extracted" : "schematic"}]
set pfx [expr {$view eq "pex" ? "pex_" : ""}]
set rftarget [expr {$view eq "pex" ? "make pex, then tclsh tools/rfcore.tcl CORNER -view pex" : "make rfcore (typ alone: make)"}]
set biastarget [expr {$view eq "pex" ? "make bias-pex" : "make bias"}]

# ---- every input first: name what is missing and which target makes it, then stop
set missing {}
proc need {file target} {
    global missing
    if {![file exists $file]} { lappend missing "missing $file: run '$target'" }
    return $file
}
proc rel {f} { string map [list "$::R/" ""] $f }
set in(gamma) [need [file join $R views gamma ${pfx}typ.tsv] $rftarget]
set in(cancel) [need [file join $resroot $view cancel.typ.dat] $rftarget]
foreach c $corners {
    set in(cov,$c)   [need [file join $resroot $view coverage.$c.txt] $rftarget]
    set in(noise,$c) [need [file join $resroot $view rf_noise.$c.txt] $rftarget]
    set in(wake,$c)  [need [file join $resroot $view bias_wake.$c.dat] $biastarget]
    set in(power,$c) [need [file join $resroot $view bias_power.$c.txt] $biastarget]
    set in(dc,$c)    [need [file join $resroot sch bias_dc.$c.dat] "make bias"]
    set in(mc,$c)    [need [file join $mcroot sch bias_mc.$c.dat] "make bias"]
}
set in(gds) [need [file join $R build layout rfcore_cells.gds] "make layout"]
set in(tgds) [file join $R build tuner tuner.gds]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set in(lyp) [need [file join $kit libs.tech klayout tech sg13g2.lyp] "the kit (PDK_ROOT)"]
if {[llength $missing]} {
    foreach m $missing { puts stderr "datasheet: $m" }
    glancel::die "datasheet: [llength $missing] input(s) missing; nothing written"
}

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { glancel::write_atomic $f $t }
proc res {f k} {
    set d [glancel::read_results $f]
    if {![dict exists $d $k]} { glancel::die "datasheet: $f has no '$k'" }
    dict get $d $k
}
set KPY [expr {[info exists ::env(KPY)] ? $::env(KPY) : ([info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3")}]
set figs {}
# run a gnuplot script writing PNG NAME into the image folder; check its size
proc gp {name script} {
    global W img figs
    set png [file join $img $name.png]
    set tmp [file join $W $name.tmp.png]
    set s "set terminal pngcairo size 800,480 font 'Sans,10' noenhanced\nset output '$tmp'\n$script\nunset output\n"
    spit [file join $W $name.gp] $s
    if {[catch {exec gnuplot [file join $W $name.gp] 2>@1} e]} { glancel::die "datasheet: gnuplot $name: $e" }
    finish $name $tmp $png
}
proc finish {name tmp png} {
    global figs
    if {![file exists $tmp]} { glancel::die "datasheet: $name: no image written" }
    set sz [file size $tmp]
    if {$sz > 150000} { glancel::die "datasheet: $name.png is [expr {$sz/1000}] kB (> 150 kB)" }
    file rename -force $tmp $png
    lappend figs [list $name $sz]
}
set ccol {typ "#1f77b4" slow "#d62728" fast "#2ca02c"}

# ---- pins (cells/tuner/tuner.spice): every port described, nothing described that is no port
set tun [slurp [file join $R cells tuner tuner.spice]]
regsub -all {\n\+} $tun { } tun
if {![regexp -line {^\.subckt\s+tuner\s+(.*)$} $tun -> tports]} { glancel::die "datasheet: no .subckt tuner in cells/tuner/tuner.spice" }
set tports [regexp -all -inline {\S+} $tports]
set pindesc {
    rf    {RF inout  "the tuner's one port, to the rat-race coupler's port 3 (node A); DC return through L1 outside"}
    gnd   {ground -  "ground"}
    vdd   {supply -  "3.3 V supply (3.0..3.6 V)"}
    en    {input  CMOS "1 awake, 0 asleep (all bias off, below 1 uA)"}
    bit0  {input  CMOS "B0, phase code LSB"}
    bit1  {input  CMOS "B1"}
    bit2  {input  CMOS "B2"}
    bit3  {input  CMOS "B3"}
    bit4  {input  CMOS "B4, phase code MSB: P = B4..B0 + 1"}
    bit5  {input  CMOS "B5, phase enable (0: no cell on, the line is the 50 Ohm load)"}
    a0    {input  CMOS "A0, magnitude code LSB"}
    a1    {input  CMOS "A1"} a2 {input CMOS "A2"} a3 {input CMOS "A3"} a4 {input CMOS "A4"}
    a5    {input  CMOS "A5"} a6 {input CMOS "A6"}
    a7    {input  CMOS "A7, magnitude code MSB (M = A7..A0)"}
    c0    {input  CMOS "C0, termination trim LSB (set once by calibration)"}
    c1    {input  CMOS "C1"} c2 {input CMOS "C2"} c3 {input CMOS "C3"} c4 {input CMOS "C4"}
    c5    {input  CMOS "C5, termination trim MSB"}
    t0    {input  CMOS "T0, off-capacitance (phase span) trim LSB, 50 mV per step on the trim bus"}
    t1    {input  CMOS "T1"} t2 {input CMOS "T2"}
    t3    {input  CMOS "T3, off-capacitance trim MSB"}
}
foreach p $tports { if {![dict exists $pindesc $p]} { glancel::die "datasheet: port '$p' of tuner has no description (tools/datasheet.tcl pindesc)" } }
dict for {p d} $pindesc { if {$p ni $tports} { glancel::die "datasheet: described pin '$p' is no port of tuner" } }
set pintab "| # | pin | kind | level | function |\n|---|---|---|---|---|\n"
set i 0
foreach p $tports { lassign [dict get $pindesc $p] k l d; append pintab "| [incr i] | `$p` | $k | $l | $d |\n" }

# ---- Gamma table
set G [dict create]
foreach l [split [slurp $in(gamma)] \n] {
    if {[regexp {^(\d+)\t(\d+)\t(\S+)\t(\S+)$} $l -> m p re im]} { dict set G $m,$p [list $re $im] }
}
if {[dict size $G] != 256*33} { glancel::die "datasheet: $in(gamma): [dict size $G] rows, want 8448" }
regexp {trim code (\d+), termination code (\d+)} [slurp $in(gamma)] -> gtrim gterm
proc gmag {m p} { lassign [dict get $::G $m,$p] a b; expr {hypot($a,$b)} }
# phase of the cancellation vector Delta = Gamma(M,P) - Gamma_off (paper eq. 13, as tools/gamma.tcl)
proc gph {m p} { lassign [dict get $::G $m,$p] a b; lassign [dict get $::G 0,0] a0 b0; expr {atan2($b-$b0,$a-$a0)*180/acos(-1)} }
# polar / Smith: constant-M curves over P, constant-P over M
set d ""
foreach m {16 32 64 96 128 192 255} {
    for {set p 1} {$p <= 32} {incr p} { lassign [dict get $G $m,$p] a b; append d "$a $b\n" }
    lassign [dict get $G $m,1] a b; append d "$a $b\n\n\n"
}
spit [file join $W gamma_m.dat] $d
set d ""
foreach p {1 5 9 13 17 21 25 29} {
    for {set m 0} {$m <= 255} {incr m} { lassign [dict get $G $m,$p] a b; append d "$a $b\n" }
    append d "\n"
}
spit [file join $W gamma_p.dat] $d
lassign [dict get $G 0,0] g0r g0i
set gmax [expr {max([gmag 255 1],[gmag 255 32])}]
set lim [expr {ceil($gmax*10+0.5)/10.0}]
gp gamma_polar "set size square
set terminal pngcairo size 820,620 font 'Sans,10' noenhanced
set output '[file join $W gamma_polar.tmp.png]'
set title 'Gamma(M,P) at 60 GHz, typ, $vname view (trim $gtrim, termination $gterm)'
set xrange \[-$lim:$lim\]; set yrange \[-$lim:$lim\]
set xlabel 'Re Gamma'; set ylabel 'Im Gamma'; set grid
set parametric; set trange \[0:2*pi\]
set key outside right top
# Smith chart arcs near the centre: constant resistance r (circle centre r/(1+r), radius 1/(1+r)) and reactance x
plot for \[r in '0.6 0.8 1.25 1.6'\] (real(r)/(1+real(r)))+cos(t)/(1+real(r)), sin(t)/(1+real(r)) w l lc rgb '#dddddd' notitle, \\
     for \[x in '-4 -2 2 4'\] 1+cos(t)/real(x), 1/real(x)+sin(t)/real(x) w l lc rgb '#dddddd' notitle, \\
     for \[g in '0.1 0.2 0.3'\] real(g)*cos(t), real(g)*sin(t) w l lc rgb '#999999' dt 2 notitle, \\
     '[file join $W gamma_p.dat]' u 1:2 w l lc rgb '#6baed6' title 'P = 1,5,..,29 over M', \\
     '[file join $W gamma_m.dat]' u 1:2 w lp pt 7 ps 0.4 lc rgb '#08306b' title 'M = 16,32,64,96,128,192,255 over P', \\
     '-' u 1:2 w p pt 6 ps 2 lc rgb '#d62728' title 'off (B5 = 0)'
$g0r $g0i
e"

# magnitude map and phase map
set d ""
for {set m 0} {$m <= 255} {incr m} { append d "$m [gmag $m 1] [gmag $m 16] [gmag $m 32]\n" }
spit [file join $W mag_map.dat] $d
gp magnitude_map "set title 'magnitude map: |Gamma| against code M at 60 GHz, typ, $vname view'
set xlabel 'magnitude code M (A7..A0)'; set ylabel '|Gamma|'; set grid; set key left top
set xrange \[0:255\]
plot '[file join $W mag_map.dat]' u 1:2 w l lw 2 title 'P = 1', '' u 1:3 w l lw 2 title 'P = 16', '' u 1:4 w l lw 2 title 'P = 32'"
set magtab "| M | A7..A0 | I_T (ideal law, mA at typ) | \\|Gamma\\| P = 1 | \\|Gamma\\| P = 16 | \\|Gamma\\| P = 32 |\n|---|---|---|---|---|---|\n"
set fs [expr {[design::get it_fs_ua]/1000.0}]
foreach m {0 1 2 4 8 16 32 64 96 128 160 192 224 255} {
    set bits [string map {" " ""} [format %08s [format %b $m]]]
    append magtab [format "| %d | %s | %.3f | %.4f | %.4f | %.4f |\n" $m $bits [expr {$fs*$m/255.0}] [gmag $m 1] [gmag $m 16] [gmag $m 32]]
}
set phtab "| P | B5 | B4..B0 | phase of Gamma - Gamma_off at M = 96 (deg) | step to P+1 (deg) |\n|---|---|---|---|---|\n"
append phtab "| off | 0 | any | - (\\|Gamma_off\\| = [format %.4f [expr {hypot($g0r,$g0i)}]]) | - |\n"
for {set p 1} {$p <= 32} {incr p} {
    set bits [format %05s [format %b [expr {$p-1}]]]
    set st [expr {$p < 32 ? [format %.2f [expr {fmod([gph 96 $p]-[gph 96 [expr {$p+1}]]+720.0,360.0)}]] : "wrap to P = 1: [format %.2f [expr {fmod([gph 96 32]-[gph 96 1]+720.0,360.0)}]]"}]
    append phtab [format "| %d | 1 | %s | %.2f | %s |\n" $p $bits [gph 96 $p] $st]
}

# ---- cancellation depth over the phasor grids (tools/cancel.tcl's per-phasor output)
set d22 ""; set d19 ""; set lastiso ""
foreach l [split [slurp $in(cancel)] \n] {
    # leakage phase 0..360 deg (the grids run 0, 1, .. 359 deg)
    if {[regexp {^g22 (\S+) (\S+) (\S+)$} $l -> ph iso dep]} { append d22 "[expr {$ph < -0.001 ? $ph+360 : $ph}] $dep\n" }
    if {[regexp {^g1925 (\S+) (\S+) (\S+)$} $l -> ph iso dep]} {
        set ph [expr {$ph < -0.001 ? $ph+360 : $ph}]
        if {$lastiso ne "" && $iso ne $lastiso} { append d19 "\n" }
        set lastiso $iso; append d19 "$ph $iso $dep\n"
    }
}
if {$d22 eq "" || $d19 eq ""} { glancel::die "datasheet: $in(cancel) holds no per-phasor depths" }
spit [file join $W cancel22.dat] $d22
spit [file join $W cancel1925.dat] $d19
set cres [file join $resroot $view cancel.typ.txt]
set w22 [res [need $cres $rftarget] depth22_worst_db]
gp cancel_depth "set terminal pngcairo size 800,640 font 'Sans,10' noenhanced
set output '[file join $W cancel_depth.tmp.png]'
set multiplot layout 2,1 title 'cancellation depth at 60 GHz, best (M,P) per leakage phasor, typ, $vname view'
set xrange \[0:360\]; set xtics 45; set grid
set ylabel 'depth (dB)'; set key top right opaque box; set yrange \[15:*\]
set title '22 dB isolation grid (360 phasors): worst [format %.2f $w22] dB'
plot '[file join $W cancel22.dat]' u 1:2 w l lw 1.5 lc rgb '#1f77b4' title 'depth', 20 w l dt 2 lc rgb '#d62728' title 'limit 20 dB'
set title '19..25 dB isolation grid (2520 phasors)'
set ylabel 'isolation (dB)'; set xlabel 'leakage phase (deg)'
unset key; set cblabel 'depth (dB)'; set palette rgbformulae 22,13,-31; set yrange \[18.5:25.5\]; set cbrange \[15:45\]
plot '[file join $W cancel1925.dat]' u 1:2:3 w image notitle
unset multiplot"

# ---- phase steps per corner
set d ""; set plot {}; set captions {}
foreach c $corners {
    for {set n 1} {$n <= 31} {incr n} { append d "$n [res $in(cov,$c) phase_step_[format %02d $n]_deg]\n" }
    append d "\n\n32 [res $in(cov,$c) phase_wrap_gap_deg]\n\n\n"
    lappend captions "$c: span [format %.1f [res $in(cov,$c) phase_span_deg]] deg, widest gap [format %.2f [res $in(cov,$c) phase_max_gap_deg]] deg"
}
spit [file join $W phase_steps.dat] $d
set i 0; set plot2 {}
foreach c $corners {
    lappend plot "'[file join $W phase_steps.dat]' index [expr {2*$i}] u 1:2 w lp pt 7 ps 0.6 lw 1.5 lc rgb '[dict get $ccol $c]' title '$c'"
    lappend plot2 "'' index [expr {2*$i+1}] u ($i+1):2 w p pt 5 ps 1.5 lc rgb '[dict get $ccol $c]' notitle"
    incr i
}
set lim [dict get [spec::row coverage] limit]
lappend plot "$lim w l dt 2 lc rgb 'black' title 'widest gap allowed ($lim deg)'"
set plot2 [lreplace $plot2 0 0 [string map [list "'' index" "'[file join $W phase_steps.dat]' index"] [lindex $plot2 0]]]
lappend plot2 "$lim w l dt 2 lc rgb 'black' notitle"
set xt [join [lmap c $corners { set k [expr {[lsearch $corners $c]+1}]; string cat "'$c' $k" }] ,]
gp phase_steps "set multiplot title 'phase steps at 60 GHz, M = 96, $vname view'
set grid; set ylabel 'deg'
set origin 0,0; set size 0.75,0.95
set title 'step P -> P+1'; set xlabel 'step n (P = n -> n+1)'; set key bottom right
set xrange \[0.5:31.5\]
plot [join $plot {, }]
set origin 0.75,0; set size 0.25,0.95
set title 'wrap-around gap 32 -> 1'; set xlabel 'corner'; unset ylabel
set xrange \[0.5:[expr {[llength $corners]+0.5}]\]; set xtics ($xt); set yrange \[0:*\]
plot [join $plot2 {, }]
unset multiplot"

# ---- wake transient: each output's distance from its final value, in LSB (its band is 1/2 LSB)
set d ""; set i 0; set plot {}
foreach c $corners {
    set fin ""
    foreach l [split [slurp $in(wake,$c)] \n] {
        if {[regexp {^final (.*)$} $l -> f]} { set fin $f }
    }
    if {[llength $fin] != 6} { glancel::die "datasheet: $in(wake,$c) has no 'final' line (bench bias_wake older than the datasheet: rerun make bias)" }
    lassign $fin f1 t1 f2 t2 f3 t3
    foreach l [split [slurp $in(wake,$c)] \n] {
        if {[regexp {^wave (\S+) (\S+) (\S+) (\S+)$} $l -> t v1 v2 v3]} {
            append d "$t [expr {($v1-$f1)/(2*$t1)}] [expr {($v2-$f2)/(2*$t2)}] [expr {($v3-$f3)/(2*$t3)}]\n"
        }
    }
    append d "\n\n"
    set col [dict get $ccol $c]
    lappend plot "'[file join $W wake.dat]' index $i u 1:2 w l lw 1.5 lc rgb '$col' title '$c: selected TAR base'" \
                 "'' index $i u 1:3 w l dt 2 lc rgb '$col' title '$c: DAC current'" \
                 "'' index $i u 1:4 w l dt 3 lc rgb '$col' title '$c: termination TAR base'"
    incr i
}
spit [file join $W wake.dat] $d
gp wake "set terminal pngcairo size 800,560 font 'Sans,10' noenhanced
set output '[file join $W wake.tmp.png]'
set title 'wake from sleep, M = 255, en rises at 0.5 us ($vname view)'
set xlabel 'time (us)'; set ylabel 'distance from final value (LSB of |Gamma|)'; set grid; set key below maxrows 3
set xrange \[0:4\]; set yrange \[-3:3\]
set object 1 rect from 0,-0.5 to 4,0.5 fc rgb '#e5f5e0' fs solid 0.6 behind
set arrow from 2.5,-3 to 2.5,3 nohead dt 2 lc rgb 'black'
set label 'limit: 2 us after en' at 2.55,2.6
plot [join $plot {, }]"

# ---- DNL: nominal over all codes, and the Monte Carlo runs
set d ""; set i 0; set plot1 {}; set plot2 {}; set d2 ""
foreach c $corners {
    set I {}
    foreach l [split [slurp $in(dc,$c)] \n] { if {[regexp {^mag (\d+) (\S+)$} $l -> m v]} { lappend I $v } }
    if {[llength $I] != 256} { glancel::die "datasheet: $in(dc,$c): [llength $I] magnitude codes, want 256" }
    set lsb [expr {([lindex $I 255]-[lindex $I 0])/255.0}]
    for {set m 1} {$m <= 255} {incr m} { append d "$m [expr {([lindex $I $m]-[lindex $I [expr {$m-1}]])/$lsb - 1}]\n" }
    append d "\n\n"
    set n 0
    foreach l [split [slurp $in(mc,$c)] \n] {
        if {[regexp {^mc (\S+) (\S+) (\S+) (\S+) (\S+)$} $l -> r dmax d7 dmin mono]} { append d2 "$r $dmax $d7 $dmin\n"; incr n }
    }
    if {!$n} { glancel::die "datasheet: $in(mc,$c): no Monte Carlo runs" }
    append d2 "\n\n"
    set col [dict get $ccol $c]
    lappend plot1 "'[file join $W dnl.dat]' index $i u 1:2 w l lc rgb '$col' title '$c'"
    lappend plot2 "'[file join $W dnl_mc.dat]' index $i u 1:2 w p pt 7 ps 0.7 lc rgb '$col' title '$c: max |DNL| ($n runs)'" \
                  "'' index $i u 1:3 w p pt 4 ps 0.7 lc rgb '$col' title '$c: DNL 127 -> 128'"
    incr i
}
spit [file join $W dnl.dat] $d
spit [file join $W dnl_mc.dat] $d2
set dl [dict get [spec::row dnl] limit]
gp dnl "set terminal pngcairo size 800,640 font 'Sans,10' noenhanced
set output '[file join $W dnl.tmp.png]'
set multiplot layout 2,1 title 'magnitude DAC DNL (output current I_DAC), schematic view'
set grid; set key outside right top
set title 'nominal devices, all 256 codes'; set xlabel 'code M'; set ylabel 'DNL (LSB)'; set xrange \[0:256\]
plot [join $plot1 {, }]
set title 'mismatch Monte Carlo (fixed seed): every run'; set xlabel 'run'; set ylabel 'DNL (LSB)'; set autoscale x
set yrange \[-[expr {$dl*1.2}]:[expr {$dl*1.2}]\]
plot [join $plot2 {, }], $dl w l dt 2 lc rgb 'black' title 'limit < $dl LSB', -$dl w l dt 2 lc rgb 'black' notitle
unset multiplot"

# ---- noise on / off
set d ""
foreach c $corners {
    append d "$c [res $in(noise,$c) noise_off_pv] [res $in(noise,$c) noise_on_p1_pv] [res $in(noise,$c) noise_on_p32_pv]\n"
}
spit [file join $W noise.dat] $d
gp noise "set title 'noise at node A at 60 GHz, tuner off and on at I_T = 1 mA, $vname view'
set ylabel 'noise voltage (pV/rtHz)'; set grid y; set key outside right top
set style data histogram; set style histogram cluster gap 1; set style fill solid 0.8 border -1
set yrange \[0:*\]
plot '[file join $W noise.dat]' u 2:xtic(1) title 'off (B5 = 0)' lc rgb '#7f7f7f', '' u 3 title 'on, P = 1' lc rgb '#1f77b4', '' u 4 title 'on, P = 32' lc rgb '#ff7f0e'"

# ---- layout renders (KLayout, the kit's layer colours)
proc render {gds top name w h {box ""}} {
    global KPY W img R in
    set tmp [file join $W $name.tmp.png]
    set cmd [list $KPY [file join $R tools layout gds_tool.py] render $gds $top $tmp $w $h $in(lyp)]
    if {$box ne ""} { lappend cmd $box }
    if {[catch {exec {*}$cmd 2>@1} e]} { glancel::die "datasheet: layout render $name: $e" }
    finish $name $tmp [file join $img $name.png]
}
render $in(gds) rfcore_cells layout_rfcore 1200 160
render $in(gds) rfcore_cells layout_rfcore_detail 800 340 -8,-17,42,4
set rbb [res [need [file join $resroot layout rfcore_layout.typ.txt] "make layout"] rfcore_bbox_um2]
set tunerfig ""
if {[file exists $in(tgds)]} {
    render $in(tgds) tuner layout_tuner 800 800
    set tunerfig "\n!\[the whole tuner](img/layout_tuner.png)\n\n*The whole tuner (build/tuner/tuner.gds).*\n"
} else {
    set tunerfig "\nThe whole tuner's layout is not built yet (build/tuner/tuner.gds); the RF core is shown.\n"
}

# ---- specification table (tools/check.tcl -md) and the supply figures
set md [file join $W spec.md]
set rc [catch {exec [info nameofexecutable] [file join $R tools check.tcl] -results $resroot -corners [join $corners ,] -md $md 2>@1} e opts]
if {$rc && [lindex [dict get $opts -errorcode] 2] != 1} { glancel::die "datasheet: tools/check.tcl: $e" }
set spectab [slurp $md]
set sup "| corner | supply | temperature | sleep current (uA) | power at M = 255 (mW) | wake (us) |\n|---|---|---|---|---|---|\n"
foreach c $corners {
    set cd [corners::get $c]
    set wk [res [file join $resroot $view bias_wake.$c.txt] wake_settle_us]
    append sup [format "| %s | %.1f V | %s C | %.3g | %.2f | %.2f |\n" $c [dict get $cd vdd] [dict get $cd temp] \
        [res $in(power,$c) sleep_current_ua] [res $in(power,$c) power_m255_mw] $wk]
}

# ---- the document
set rev [string trim [exec git -C $R rev-parse --short HEAD]]
set t "# Glancel: 60 GHz leakage-cancelling impedance tuner, IHP SG13G2 - datasheet

Written by tools/datasheet.tcl (make datasheet) from the flow's results; do not edit by hand.
Source revision $rev; RF figures from the **$vname view** at [join $corners {, }]. Corners: typ =
tt/typ models, 3.3 V, 27 C; slow = ss/wcs, 3.0 V, 125 C; fast = ff/bcs, 3.6 V, -40 C.

A one-port that terminates the coupled port of the radar's rat-race coupler and reflects a phasor
Gamma(M,P) that cancels the TX leakage at the RX input: 32 reverse-saturated npn13G2 TAR cells on
a TopMetal2 line (phase P, 32 states), an 8-bit bias DAC (magnitude M), a bias core that sleeps
between bursts.

## Pins
From cells/tuner/tuner.spice (the LVS netlist; the same order as views/sym/tuner.sym).

$pintab
## Supply and bias
$sup
Asleep (en = 0) every bias current is off; awake, the supply current is the bias core's and the
selected cell's transport current I_T = M/255 x [design::get it_fs_ua] uA (typ, PTAT) through the
steering column.

## Control codes
Phase: P = (B4..B0) + 1 selects TAR cell P (one-hot, exactly one cell on) when B5 = 1; B5 = 0 or
en = 0 turns every cell off. Magnitude: M = A7..A0 sets the selected cell's transport current,
linear in M; |Gamma| follows it smoothly and monotonically. The termination (C5..C0) and the
off-capacitance trim (T3..T0) are set once by calibration; this table uses trim $gtrim and
termination $gterm (picked at typ as the radar's calibration would).

### Phase map (M = 96)
$phtab
### Magnitude map
$magtab
!\[magnitude map](img/magnitude_map.png)

## Specification
Every row of the brief with the brief's and the paper's figure beside our limit (spec/spec.tcl) and
the value per corner from build/results (tools/check.tcl); a missing figure is a FAIL.

$spectab
## Figures

!\[Gamma(M,P)](img/gamma_polar.png)

*Gamma(M,P) at 60 GHz on the reflection plane with Smith-chart arcs, from [rel $in(gamma)].*

!\[cancellation depth](img/cancel_depth.png)

*Cancellation depth (paper eq. 14, against the tuner-off state) for every leakage phasor of the
two grids (tests/cases), the best (M,P) picked per phasor (tools/cancel.tcl).*

!\[phase steps](img/phase_steps.png)

*Phase steps at [join $corners {, }]: [join $captions {; }].*

!\[wake](img/wake.png)

*Wake from sleep (benches/bias_wake.spice): the selected TAR's base voltage, the DAC current and
the termination TAR's base, each as its distance from the final value in LSB of |Gamma| (the
shaded band is the 1/2 LSB the row asks within 2 us).*

!\[DNL](img/dnl.png)

*Magnitude DAC DNL: nominal over all codes (benches/bias_dc.spice) and per Monte Carlo run
(benches/bias_mc.spice; doc/bias_mc.md has the 500-run statistics).*

!\[noise](img/noise.png)

*Noise voltage at node A (benches/rf_noise.spice, paper Fig. 12): tuner off and on with cell 1 or
cell 32 at I_T = 1 mA.*

!\[RF core layout](img/layout_rfcore.png)

!\[RF core layout, detail](img/layout_rfcore_detail.png)

*The RF core (build/layout/rfcore_cells.gds, bounding box [format %.0f $rbb] um2): TopMetal2 line
with the 32 TAR units below it, the termination at the right; detail: the first two units.*
$tunerfig"
spit $out $t
puts "datasheet: [rel $out], view $view, corners [join $corners ,]; figures:"
foreach f $figs { puts [format "  %-24s %6.1f kB" [lindex $f 0].png [expr {[lindex $f 1]/1000.0}]] }
