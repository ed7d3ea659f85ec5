#!/usr/bin/env tclsh
# Glancel hand analysis: sizes the tuner before any system bench runs.
# Reference: the JMW 2025 paper (shared reference 000_*), eqs. 4-10. Every figure is printed
# beside the paper's own. Inputs: the per-metre line figures of the paper, the kit's HBT corner
# multipliers and TopMetal2 sheet resistance (read from the kit at run time), and the TAR cell
# bench (benches/tar_cell.spice at typ/slow/fast, build/results/sch/tar_cell.<corner>.txt).
#   tclsh hand/hand.tcl ?-results DIR? ?-design FILE?   (make hand runs the cell bench first)
# Output: the report on stdout; 'HAND name = value' lines are the figures tests hold.
source [file join [file dirname [info script]] .. tools lib.tcl]
source [file join $glancel::root tools gen_line.tcl]

set resdir [file join $glancel::root build results sch]
set designfile [file join $glancel::root spec design.tcl]
if {[llength $argv] % 2} { glancel::die "usage: hand.tcl ?-results DIR? ?-design FILE?" }
foreach {k v} $argv {
    switch -- $k {
        -results { set resdir $v }
        -design  { set designfile $v }
        default  { glancel::die "usage: hand.tcl ?-results DIR? ?-design FILE?" }
    }
}
# -design: a copy of spec/design.tcl (tests plant faults in a copy, never in the source)
source $designfile

set PI [expr {acos(-1)}]
proc deg {r} { expr {$r*180.0/acos(-1)} }
proc rad {d} { expr {$d*acos(-1)/180.0} }
proc db20 {x} { expr {20.0*log10($x)} }
proc hdr {t} { puts "\n== $t [string repeat = [expr {max(3, 86-[string length $t])}]]" }
proc row {what ours {paper ""}} { puts [format "  %-52s %-18s %s" $what $ours $paper] }
proc fig {name value} { puts [format "HAND %s = %.6g" $name $value]; set ::H($name) $value }

# ---------- inputs -------------------------------------------------------------------------
set L   [expr {[design::get l_tl_nh_per_m]*1e-9}]   ;# H/m   (paper, EM)
set C   [expr {[design::get c_tl_pf_per_m]*1e-12}]  ;# F/m   (paper, EM)
set Z0  [design::get z0_ohm]
set f0  [expr {[design::get f0_ghz]*1e9}]
set NS  [design::get n_sections]
set NC  [design::get n_cells]
set W0  [expr {2*$PI*$f0}]

# transport currents of the cell bench's replica-law table (uA)
set ITLIST {10 30 100 300 600 1000 1500 2000 3000 4000 5000}
# Cell bench results (needed from step 4 on)
set corners {typ slow fast}
foreach c $corners {
    set f [file join $resdir tar_cell.$c.txt]
    if {![file exists $f]} { glancel::die "hand: missing $f (run: make hand, which runs the cell bench first)" }
    set B($c) [glancel::read_results $f]
}
proc b {c k} {
    if {![dict exists $::B($c) $k]} { glancel::die "hand: measure $k missing from tar_cell.$c" }
    dict get $::B($c) $k
}

# Kit: HBT corner multipliers, read from the kit's corner file
set kit [glancel::need_pdk]
set fh [open [file join $kit libs.tech ngspice models cornerHBT.lib]]; set hbtlib [read $fh]; close $fh
foreach sec {hbt_typ hbt_bcs hbt_wcs} {
    if {![regexp "\\.LIB $sec\\n(.*?)\\.ENDL $sec" $hbtlib -> body]} { glancel::die "hand: no section $sec in cornerHBT.lib" }
    foreach p {vbic_cje vbic_cjc vbic_cjcp vbic_re vbic_rcx vbic_tf vbic_is vbic_ibei} {
        if {![regexp "\\.param $p = (\[0-9.\]+)" $body -> m]} { glancel::die "hand: no $p in $sec" }
        set KM($sec,$p) $m
    }
}

puts "Glancel hand analysis -- 60 GHz TX-to-RX leakage-cancelling impedance tuner on IHP SG13G2"
puts "Figures: ours | paper (JMW 2025). Inputs: L' = [format %.0f [expr {$L*1e9}]] nH/m, C' = [format %.0f [expr {$C*1e12}]] pF/m, Z0 = $Z0 Ohm, f0 = [expr {$f0/1e9}] GHz."

# ---------- 1. line impedance and C_TAR per section (eq. 4) ---------------------------------
hdr "1. Unloaded line and the C_TAR that eq. 4 allows"
set Zu [expr {sqrt($L/$C)}]
set vu [expr {1.0/sqrt($L*$C)}]
fig z_unloaded_ohm $Zu
row "unloaded Z = sqrt(L'/C')" [format "%.1f Ohm" $Zu] "(paper: high-impedance line, no figure)"
row "unloaded phase velocity 1/sqrt(L'C')" [format "%.3g m/s = %.2f c" $vu [expr {$vu/2.998e8}]]
set cpm [expr {$L/($Z0*$Z0) - $C}]
fig ctar_per_m_pf [expr {$cpm*1e12}]
row "C_TAR/l_s for Z0 = 50 Ohm: L'/Z0^2 - C'" [format "%.1f pF/m" [expr {$cpm*1e12}]] "= 0.123 fF per um of section"
puts "   l_s (um)  C_TAR (fF) for 50 Ohm"
foreach ls {10 12 14 16 17 18 20 22 24 26 28 30} {
    puts [format "   %6.1f    %6.3f%s" $ls [expr {$cpm*$ls*1e-6*1e15}] [expr {$ls == 17 ? "   <- paper: l_s = 17 um, C_TAR = 2 fF" : ""}]]
}
fig ctar_at_17um_ff [expr {$cpm*17e-6*1e15}]

# ---------- 2. effective wavelength and coverage (eq. 6) ------------------------------------
hdr "2. Effective wavelength and the coverage condition (eqs. 5-6)"
set vl [expr {1.0/($Z0*($C+$cpm))}]          ;# loaded line at 50 Ohm: v = 1/(Z0 C_total)
set lamE [expr {$vl/$f0}]
fig lambda_e_um [expr {$lamE*1e6}]
row "loaded velocity 1/(Z0 (C' + C_TAR/l_s))" [format "%.4g m/s" $vl]
row "lambda_E at 60 GHz" [format "%.1f um" [expr {$lamE*1e6}]] "(paper: not printed)"
row "eq. 6 as written: l_TL >= lambda_E/2" [format "%.1f um" [expr {$lamE*1e6/2}]] "paper: 527 um"
set span527 [expr {720.0*527e-6/$lamE}]
fig span_paper_527um_deg $span527
row "round-trip span of the paper's 527 um line" [format "%.1f deg" $span527] "paper: 360 deg claimed"
row "step with l_s = 17 um (4 pi l_s / lambda_E)" [format "%.2f deg" [expr {720.0*17e-6/$lamE}]] "paper: about 11 deg"
puts "   -> CONFIRMED: with the paper's own L', C' and a 50 Ohm loaded line, 527 um gives only"
puts [format "      %.0f deg of round-trip span (31 steps of %.2f deg); the wrap gap is %.0f deg." \
          $span527 [expr {$span527/31}] [expr {360-$span527}]]
puts "      The paper's 11 deg steps would need a slower line than its own figures give."
set sEq [expr {360.0/$NC}]
set lcov [expr {$NS*$sEq/720.0*$lamE}]
fig l_cover_equal_um [expr {$lcov*1e6}]
row "32 equal states over 360 deg: step 360/32" [format "%.3f deg" $sEq]
row "  31 steps -> span 348.75 deg -> l_TL" [format "%.1f um = %.4f lambda_E" [expr {$lcov*1e6}] [expr {$lcov/$lamE}]]
puts "   Eq. 6 (l_TL >= lambda_E/2) makes state 32 land on state 1 + 360 deg: 31 steps of 11.61 deg,"
puts "   a 0 deg wrap gap and steps 0.36 deg wider than needed. The exact condition is 31*s + g = 360"
puts "   with every gap (31 steps and the wrap g) inside the window of step 3."

# ---------- 3. cancellation depth (eqs. 7-8) -----------------------------------------------
hdr "3. Worst-case cancellation depth (eqs. 7-8)"
proc eq7 {da dphi_deg} {
    set x [expr {1.0+$da}]
    expr {10.0*log10(1.0 - 2.0*$x*cos([rad $dphi_deg]) + $x*$x)}
}
set S41 [expr {pow(10,-22/20.0)}]
set da8 [expr {0.5*0.243/(255*$S41)}]
row "eq. 8: dA/A = S31 S43 |S11|max / (255 S41)" [format "%.4f (|S11|max = 0.243)" $da8] "paper: 0.006"
fig eq8_da [expr {$da8}]
set d7 [eq7 0.006 5.5]
fig eq7_paper_db $d7
row "eq. 7 at dphi = 5.5 deg, dA/A = 0.006" [format "%.2f dB" $d7] "paper: about -20 dB (Fig. 10)"
# Exact worst case over a dense leakage-phase grid: states at given phases, amplitudes n*da.
proc worst_depth {phases da} {
    set worst 1e9
    set ph [lsort -real $phases]
    for {set i 0} {$i < 7200} {incr i} {
        set th [expr {$i*0.05}]
        set best 1e9
        foreach p $ph {
            set e [expr {fmod($th - $p + 540.0, 360.0) - 180.0}]
            if {abs($e) > 30} continue
            set c [expr {cos([rad $e])}]; set s [expr {sin([rad $e])}]
            if {$da <= 0} { set r [expr {abs($s)}] } else {
                set n [expr {round($c/$da)}]
                set r 1e9
                foreach m [list [expr {$n-1}] $n [expr {$n+1}]] {
                    set b [expr {$m*$da}]
                    set r [expr {min($r, sqrt(1 - 2*$b*$c + $b*$b))}]
                }
            }
            set best [expr {min($best, $r)}]
        }
        set worst [expr {min($worst, -[db20 $best])}]
    }
    return $worst
}
proc states {step {err 0}} {
    set out {}; set p 0.0
    for {set k 0} {$k < 32} {incr k} { lappend out $p; set p [expr {$p + $step + ($k % 2 ? -$err : $err)}] }
    return $out
}
set dEq [worst_depth [states $sEq] 0.006]
fig depth_32equal_db $dEq
row "32 equal states (11.25 deg), dA/A = 0.006, dense grid" [format "%.2f dB" $dEq] "paper: about 20 dB"
set gmax [expr {2.0*[deg [expr {asin(0.1)}]]}]
fig gap_max_20db_deg $gmax
row "widest gap that holds 20 dB: 2 asin(0.1)" [format "%.3f deg" $gmax]
set slo [expr {360.0-$gmax}]; set shi [expr {31*$gmax}]
fig span_window_lo_deg $slo; fig span_window_hi_deg $shi
row "window of total span S (31 steps): 360-g .. 31 g" [format "%.2f .. %.2f deg (%.2f wide)" $slo $shi [expr {$shi-$slo}]]
set scen [expr {($slo+$shi)/2}]
fig span_target_deg $scen
puts "   worst depth (dB) vs step uniformity (alternate steps +-e) and amplitude step dA/A"
puts "      e (deg) |  dA/A = 0   0.003   0.006   0.012   0.030"
foreach e {0 0.1 0.2 0.5 1.0} {
    set line [format "      %5.2f   |" $e]
    foreach da {0 0.003 0.006 0.012 0.030} { append line [format " %7.2f" [worst_depth [states $sEq $e] $da]] }
    puts $line
}
puts "   32 equally spaced states set the limit: 20.17 dB with free amplitude; any step error"
puts "   beyond +0.22 deg or any span outside the 7 deg window above loses the 20 dB."

# ---------- 4. span over HBT corners and frequency; the trim -------------------------------
hdr "4. Span over the kit's HBT corners and 57-64 GHz; off-capacitance trim"
puts "   kit cornerHBT.lib multipliers (read now):"
foreach sec {hbt_typ hbt_bcs hbt_wcs} {
    puts [format "     %-8s cje %.2f  cjc %.2f  tf %.2f  re %.2f  rcx %.2f  is %.2f  ibei %.2f" $sec \
              $KM($sec,vbic_cje) $KM($sec,vbic_cjc) $KM($sec,vbic_tf) $KM($sec,vbic_re) $KM($sec,vbic_rcx) $KM($sec,vbic_is) $KM($sec,vbic_ibei)]
}
set nx [design::get tar_nx]
puts [format "   TAR Nx = %d, reverse saturated, base high-Z at RF (bench tar_cell):" $nx]
foreach c $corners {
    puts [format "     %-5s C_off rs %.3f fF  std %.3f fF  (ratio %.2f)  R_off rs %.1f kOhm" $c \
              [b $c coff_rs_ff] [b $c coff_std_ff] [expr {[b $c coff_rs_ff]/[b $c coff_std_ff]}] [b $c roff_rs_kohm]]
}
row "C_off rs, typ (Nx = $nx)" [format "%.2f fF" [b typ coff_rs_ff]] "paper: 2 fF (Nx = 3)"
row "C_off std / rs, typ" [format "%.2f" [expr {[b typ coff_std_ff]/[b typ coff_rs_ff]}]] "paper: about 2 (Fig. 8)"
puts "   Base termination matters: a base AC-grounded by a low-impedance bias source shows the full"
puts "   C_je (about twice the floating-base figure); the bias feed must stay high-impedance at 60 GHz in both states."
set cstub [expr {[design::get c_stub_ff]*1e-15}]
# section delay and span for node capacitance cn (F) and section length ls (m), at frequency f
proc span_of {ls cn f} {
    global L C NS
    set tau [expr {sqrt($L*$ls*($C*$ls + $cn))}]
    expr {720.0*$f*$tau*$NS}
}
proc zline {ls cn} { global L C; expr {sqrt($L*$ls/($C*$ls + $cn))} }
# usable trim levels at a corner: C rising, off conductance <= 250 uS (R_off >= 4 kOhm): 31 cells at
# the limit add 3.4 dB of round-trip loss at the far cell, which |Gamma| at M = 255 still covers
# (step 5 checks it with the conductance of the trim each corner actually uses)
proc trim_levels {c} {
    set out {}; set last 0
    for {set k 0} {$k < 16} {incr k} {
        set kk [format %02d $k]
        set cc [b $c coff_trim_${kk}_ff]; set gg [b $c goff_trim_${kk}_us]
        if {$gg > 250 || $cc < $last} break
        lappend out $k $cc $gg; set last $cc
    }
    return $out
}
foreach c $corners {
    set tl [trim_levels $c]
    set CMIN($c) [lindex $tl 1]; set CMAX($c) [lindex $tl end-1]; set KMAX($c) [lindex $tl end-2]
    puts [format "     %-5s usable trim 0..%2d (0..%.2f V): C_off %.3f .. %.3f fF" $c $KMAX($c) [expr {$KMAX($c)*0.05}] $CMIN($c) $CMAX($c)]
}
# Plain design: base at 0 V always; l_s chosen to centre the span at typ
proc solve_ls {cn span} {
    global L C NS f0
    set tau [expr {$span/(720.0*$f0*$NS)}]
    set a [expr {$L*$C}]; set bb [expr {$L*$cn}]; set cc [expr {-$tau*$tau}]
    expr {(-$bb + sqrt($bb*$bb - 4*$a*$cc))/(2*$a)}
}
set cn0 [expr {[b typ coff_rs_ff]*1e-15 + $cstub}]
set ls0 [solve_ls $cn0 $scen]
puts [format "   plain design (no trim, base at 0 V), l_s = %.2f um centres typ:" [expr {$ls0*1e6}]]
foreach c $corners {
    set s [span_of $ls0 [expr {[b $c coff_rs_ff]*1e-15+$cstub}] $f0]
    set g [expr {max($s/31.0, 360.0-$s)}]
    set d [expr {-[db20 [expr {sin([rad [expr {$g/2}]])}]]}]
    puts [format "     %-5s span %.1f deg (%+.1f)  widest gap %.2f deg  worst depth %.1f dB" $c $s [expr {$s-$scen}] $g $d]
    fig plain_span_${c}_deg $s
    fig plain_depth_${c}_db $d
}
set dspan [expr {([span_of $ls0 [expr {[b slow coff_rs_ff]*1e-15+$cstub}] $f0] - [span_of $ls0 [expr {[b fast coff_rs_ff]*1e-15+$cstub}] $f0])/2}]
row "span swing slow vs fast, plain design" [format "+-%.1f deg" $dspan] "brief's quick check: about +-11 deg (Nx = 3, HBT only)"
puts "   -> the plain design cannot hold 20 dB at the extreme corners (window +-3.6 deg)."
puts "   Design answer: trim the off-state C_TAR through the off cells' DC base voltage (4 bits,"
puts "   50 mV steps, 0..0.75 V, through the off cells' high-value base resistors). The kit's C_je has"
puts "   m_e = 0.12, so the trim is weak; the radar sets it with M and P (a calibrated code)."
# design target: centre of the corner overlap (or of the gap between slow's min and fast's max)
set lo [expr {max($CMIN(typ),$CMIN(slow),$CMIN(fast))}]
set hi [expr {min($CMAX(typ),$CMAX(slow),$CMAX(fast))}]
set ctgt [expr {($lo+$hi)/2}]
set cn [expr {$ctgt*1e-15 + $cstub}]
set lsr [solve_ls $cn $scen]
fig ls_recommended_um [expr {$lsr*1e6}]
set ls [expr {[design::get ls_um]*1e-6}]
row "target C_off (centre of corner ranges)" [format "%.3f fF (+ stub %.2f fF)" $ctgt [expr {$cstub*1e15}]] [format "overlap %.3f .. %.3f fF%s" $hi $lo [expr {$hi < $lo ? " (no overlap: gap)" : ""}]]
row "l_s recommended / chosen (spec/design.tcl)" [format "%.2f / %.2f um" [expr {$lsr*1e6}] [expr {$ls*1e6}]] "paper: 17 um"
if {abs($lsr-$ls) > 0.3e-6} { puts "   WARNING: spec/design.tcl ls_um differs from the recommendation by more than 0.3 um" }
set ltl [expr {$NS*$ls}]
fig l_tl_um [expr {$ltl*1e6}]
row "l_TL = 31 l_s" [format "%.1f um" [expr {$ltl*1e6}]] "paper: 527 um"
row "line impedance at the target C" [format "%.2f Ohm" [zline $ls $cn]] "paper: 50 Ohm"
fig z_loaded_ohm [zline $ls $cn]
# best trim per corner at section length lsx; tag names the figures
proc trim_pick {lsx tag} {
    global corners cstub f0 scen TRIMK GOFF
    foreach c $corners {
        set best 1e9
        foreach {k cc gg} [trim_levels $c] {
            set s [span_of $lsx [expr {$cc*1e-15+$cstub}] $f0]
            if {abs($s-$scen) < $best} { set best [expr {abs($s-$scen)}]; set bk $k; set bs $s; set bg $gg }
        }
        set g [expr {max($bs/31.0, 360.0-$bs)}]
        set d [expr {-[db20 [expr {sin([rad [expr {$g/2}]])}]]}]
        puts [format "     %-5s trim %2d (%.2f V)  span %.1f deg (%+.1f)  widest gap %.2f  worst depth %.2f dB  G_off %.0f uS" \
                  $c $bk [expr {$bk*0.05}] $bs [expr {$bs-$scen}] $g $d $bg]
        fig ${tag}_span_${c}_deg $bs
        fig ${tag}_depth_${c}_db $d
        if {$tag eq "trim"} { set TRIMK($c) $bk; set GOFF($c) $bg }
    }
}
puts [format "   with the trim, best code per corner, at the recommended l_s = %.2f um:" [expr {$lsr*1e6}]]
trim_pick $lsr trimrec
puts [format "   and at the chosen l_s = %.2f um (spec/design.tcl; the RF-core benches, with the termination" [expr {$ls*1e6}]]
puts "   and the match in the circuit, centre the corners there):"
trim_pick $ls trim
puts "   trim resolution: one 50 mV step moves the span by about"
set s1 [span_of $ls [expr {[b typ coff_trim_08_ff]*1e-15+$cstub}] $f0]
set s2 [span_of $ls [expr {[b typ coff_trim_09_ff]*1e-15+$cstub}] $f0]
puts [format "     %.2f deg at typ (codes 8->9); the window is %.1f deg wide." [expr {$s2-$s1}] [expr {$shi-$slo}]]
puts "   frequency (typ, trim re-picked per frequency; the span scales with f):"
foreach fg {57 58 59 60 61 62 63 64} {
    set best 1e9
    foreach {k cc gg} [trim_levels typ] {
        set s [span_of $ls [expr {$cc*1e-15+$cstub}] [expr {$fg*1e9}]]
        if {abs($s-$scen) < $best} { set best [expr {abs($s-$scen)}]; set bs $s; set bk $k }
    }
    set g [expr {max($bs/31.0, 360.0-$bs)}]
    puts [format "     %2d GHz  trim %2d  span %.1f deg  widest gap %.2f deg  worst depth %.1f dB" $fg $bk $bs $g \
              [expr {-[db20 [expr {sin([rad [expr {min(90,$g/2)}]])}]]}]]
}
puts "   -> 20 dB holds only near 60 GHz; across 57-64 GHz the depth falls as the span leaves the"
puts "      window (the brief asks 20 dB at 60 GHz; 57-64 GHz is reported, not a limit)."

# ---------- 4b. the port match --------------------------------------------------------------
hdr "4b. Line impedance and the match to the 50 Ohm port"
set ZL [zline $ls $cn]
puts [format "   Each node carries C_off + %.2f fF of wiring (emitter stub, the device's own emitter metal:" [expr {$cstub*1e15}]]
puts "   extraction of the Nx = 2 layout). With 11.36 deg steps the section's total capacitance is"
puts [format "   tau/Z: at 50 Ohm only %.2f fF, less than the node alone, so the line runs at Z_L = %.1f Ohm" [expr {262.9e-15/50*1e15}] $ZL]
puts "   and a lumped L-match (series: the bare TopMetal2 strip, 69 Ohm; shunt: a MIM capacitor at the"
puts "   RF pin) brings it to 50 Ohm at 60 GHz. A lossless match keeps |Gamma| as referred to Z_L."
set Zu [expr {sqrt($L/$C)}]; set bu [expr {$W0*sqrt($L*$C)}]
set xm ""; set cp ""
for {set x 0.5} {$x < 300} {set x [expr {$x+0.1}]} {
    set t [expr {tan($bu*$x*1e-6)}]
    # Z_in of the strip (Zu, length x) loaded by Z_L: Zu (Z_L + j Zu t)/(Zu + j Z_L t)
    set nr $ZL; set ni [expr {$Zu*$t}]; set dr $Zu; set di [expr {$ZL*$t}]
    set d2 [expr {$dr*$dr+$di*$di}]
    set zr [expr {$Zu*($nr*$dr+$ni*$di)/$d2}]; set zi [expr {$Zu*($ni*$dr-$nr*$di)/$d2}]
    set m2 [expr {$zr*$zr+$zi*$zi}]
    set gin [expr {$zr/$m2}]; set bin [expr {-$zi/$m2}]
    if {$gin <= 1.0/50} { set xm $x; set cp [expr {-$bin/$W0}]; break }
}
if {$xm eq "" || $cp < 0} { glancel::die "hand: no L-match found for Z_L = $ZL" }
fig z_line_ohm $ZL
fig match_lead_um $xm
fig match_cp_ff [expr {$cp*1e15}]
row "line impedance Z_L at the design node capacitance" [format "%.1f Ohm" $ZL] "paper: 50 Ohm"
row "match: bare strip from the RF pin to node 1" [format "%.1f um (spec/design.tcl: %.1f)" $xm [design::get lead_in_um]]
row "match: shunt capacitance at the RF pin" [format "%.1f fF (spec/design.tcl: %.1f)" [expr {$cp*1e15}] [design::get c_match_ff]]
if {abs($xm - [design::get lead_in_um]) > 2 || abs($cp*1e15 - [design::get c_match_ff]) > 1.5} {
    puts "   WARNING: spec/design.tcl lead_in_um / c_match_ff differ from this match"
}
row "termination R_T || trim TAR" [format "%.1f Ohm at every corner" $ZL]

# ---------- 5. |Gamma| range, R_TUNE, bias current, DAC -----------------------------------
hdr "5. |Gamma| range, R_TUNE, bias current and the DAC"
puts "   Ideal coupler: |S31| = |S43| = 1/sqrt(2), so B = 0.5 Gamma; cancellation needs |Gamma| = 2|S41|."
puts [format "   |Gamma| below is referred to the line (Z_L = %.1f Ohm), as the lossless match passes it." $ZL]
foreach iso {19 22 25} {
    set g [expr {2*pow(10,-$iso/20.0)}]
    set r [expr {$Z0*(1.0/$g - 1)/2.0}]
    row "isolation $iso dB: |Gamma| needed / R_TUNE" [format "%.3f / %.0f Ohm" $g $r]
    fig gamma_need_${iso}db $g
}
# round-trip loss to the far cell: TopMetal2 skin-effect series R and the off cells' conductance
set rs [lindex [line_rs_ohm_per_mm $f0 [kit_tm2_rsheet] [design::get tm2_width_um] [design::get tm2_thick_um]] 0]
set dl [lindex [line_rs_ohm_per_mm $f0 [kit_tm2_rsheet] [design::get tm2_width_um] [design::get tm2_thick_um]] 1]
set rline [expr {$rs*$ltl*1e3}]
set gcells [expr {($NC-1)*max($GOFF(typ),$GOFF(slow),$GOFF(fast))*1e-6}]
set loss_np [expr {2*($rline/(2*$ZL) + $gcells*$ZL/2)}]
fig line_rs_ohm_per_mm $rs
fig far_loss_db [expr {8.686*$loss_np}]
row "TopMetal2 Rs (kit sheet R, skin depth)" [format "%.2f Ohm/mm (delta %.2f um)" $rs $dl]
row "round-trip loss to the far cell (metal + off cells, worst corner's trim)" [format "%.2f dB" [expr {8.686*$loss_np}]] "paper: max |Gamma| falls with P (Fig. 21a)"
set g22 [expr {$H(gamma_need_22db)*exp($loss_np)}]
set g19 [expr {$H(gamma_need_19db)*exp($loss_np)}]
row "|Gamma_N| the far cell needs: 22 dB / 19 dB" [format "%.3f / %.3f" $g22 $g19]
fig gamma_need_far22 $g22
puts "   Current-fed base (paper Fig. 9): |Gamma_N| vs I_B at the corners (bench):"
puts "      I_B (uA)    typ     slow    fast"
foreach i {1 3 10 30 100 300 1000} {
    puts [format "      %6d    %.3f   %.3f   %.3f" $i [b typ gamma_ib_${i}u] [b slow gamma_ib_${i}u] [b fast gamma_ib_${i}u]]
}
# the bench measures |Gamma| against 50 Ohm; re-refer it to the line: R = (50/G - 50)/2, G_L = Z_L/(2R + Z_L)
proc reref {g} { set r [expr {(50.0/$g - 50.0)/2}]; expr {$::ZL/(2*$r + $::ZL)} }
# interpolate (log I) the current giving a |Gamma|
proc i_for {c kind g} {
    set pts {}
    if {$kind eq "ib"} { set list {1 3 10 30 100 300 1000} } else { set list $::ITLIST }
    foreach i $list { lappend pts $i [reref [b $c gamma_${kind}_${i}u]] }
    set pi ""; set pg ""
    foreach {i gg} $pts {
        if {$pg ne "" && $pg < $g && $gg >= $g} {
            set t [expr {($g-$pg)/($gg-$pg)}]
            return [expr {exp(log($pi) + $t*(log($i)-log($pi)))}]
        }
        set pi $i; set pg $gg
    }
    if {$g <= [lindex $pts 1]} { return -[lindex $pts 0] }
    return Inf
}
foreach c $corners {
    set a [i_for $c ib $H(gamma_need_25db)]; set z [i_for $c ib $g22]
    proc show {x} { expr {$x < 0 ? "<[format %.2g [expr {-$x}]]" : [format %.3g $x]} }
    puts [format "      %-5s I_B for |Gamma| %.3f .. %.3f : %s .. %s uA" $c $H(gamma_need_25db) $g22 [show $a] [show $z]]
    set IBHI($c) [expr {abs($z)}]; set IBLO($c) [expr {abs($a)}]
}
set spread [expr {$IBHI(slow)/$IBLO(fast)}]
fig ib_spread [expr {$spread}]
row "current-fed: I_B range over corners (max/min)" [format "> %.0f : 1" $spread] "(the bench table starts at 1 uA)"
puts "   -> a linear base-current DAC cannot hold a fine |Gamma| step at every corner: R_TUNE of the"
puts "      saturated HBT is V_T/I_T with I_T = beta_sat * I_B, and beta_sat moves about 5x over the corners."
puts "   Design answer (bias core): set the TAR's transport current, not its base current. A replica"
puts "   npn13G2 (Nx = 1, diode connected) carries I_DAC = I_T/[design::get replica_ratio] and its V_be plus V_T ln [design::get replica_ratio] (a PTAT"
puts "   offset) is the target; a servo feeds the selected TAR's base (high-Z current output) until"
puts "   V_b(TAR) equals it. Then R_TUNE = r_ohm + V_T/I_T, and a PTAT I_DAC makes V_T/I_T a resistor"
puts "   ratio. Bench (ideal servo, replica carrying I_T itself), |Gamma_N| vs I_T:"
puts "      I_T (uA)    typ     slow    fast      I_B drawn (uA) typ/slow/fast"
foreach i $ITLIST {
    puts [format "      %6d    %.3f   %.3f   %.3f      %.2f / %.2f / %.2f" $i [b typ gamma_it_${i}u] [b slow gamma_it_${i}u] [b fast gamma_it_${i}u] \
              [b typ ibase_it_${i}u_ua] [b slow ibase_it_${i}u_ua] [b fast ibase_it_${i}u_ua]]
}
set itfs [design::get it_fs_ua]
set ptat(typ) 1.0; set ptat(slow) [expr {398.15/300.15}]; set ptat(fast) [expr {233.15/300.15}]
puts [format "   I_T full scale %.0f uA at typ (PTAT: x%.2f at 125 C, x%.2f at -40 C); I_DAC,FS = I_T,FS/%d = %.0f uA" \
          $itfs $ptat(slow) $ptat(fast) [design::get replica_ratio] [expr {$itfs/[design::get replica_ratio]}]]
# |Gamma_N| at transport current i (uA), log-interpolated in the bench table
proc gamma_at {c i} {
    set list $::ITLIST
    for {set j 0} {$j < [llength $list]-1} {incr j} {
        set i1 [lindex $list $j]; set i2 [lindex $list [expr {$j+1}]]
        if {$i >= $i1 && $i <= $i2} {
            set t [expr {(log($i)-log($i1))/(log($i2)-log($i1))}]
            return [reref [expr {[b $c gamma_it_${i1}u] + $t*([b $c gamma_it_${i2}u]-[b $c gamma_it_${i1}u])}]]
        }
    }
    glancel::die "hand: I_T = $i uA outside the bench table"
}
foreach c $corners {
    set fs [expr {$itfs*$ptat($c)}]
    set gfs [gamma_at $c $fs]
    set ilo [i_for $c it $H(gamma_need_22db)]
    set ihi [i_for $c it $g22]
    set mlo [expr {255.0*$ilo/$fs}]; set mhi [expr {255.0*$ihi/$fs}]
    # relative |Gamma| step per LSB at the low end (d ln Gamma / d ln I ~ local slope)
    set i2 [expr {$ilo*1.05}]
    set slope [expr {(log([gamma_at $c $i2]) - log([gamma_at $c $ilo]))/log(1.05)}]
    set rel [expr {100.0*$slope/$mlo}]
    puts [format "     %-5s |Gamma| at M = 255: %.3f (need %.3f)   22 dB grid uses M = %.0f .. %.0f   step %.2f %%" \
              $c $gfs $g22 $mlo $mhi $rel]
    fig gamma_m255_$c $gfs
    fig m_low_22db_$c $mlo
    fig rel_step_pct_$c $rel
}
puts "   The DAC is linear in current (8 bits, I_DAC = M * I_LSB, PTAT). |Gamma| = Z0/(2 R_TUNE + Z0) with"
puts "   R_TUNE = r_ohm + V_T/(M I_LSB,T): monotonic, fine steps where the grid needs them (above)."
puts "   Magnitude DNL is measured on I_DAC(M), the DAC's output current at its operating voltage:"
puts "   it is the quantity the design makes linear, it sets 1/(R_TUNE - r_ohm) directly, and a DNL"
puts "   below 0.5 LSB there keeps |Gamma|(M) monotonic with steps within 0.5 LSB of the ideal curve."
puts "   |Gamma| monotonicity is also checked on the Gamma table."

# ---------- 6. noise, power, area ---------------------------------------------------------
hdr "6. Noise at node A (eqs. 9-10), power at M = 255, area"
set kT [expr {1.380649e-23*300.15}]; set q 1.602e-19
proc par {args} { set s 0; foreach r $args { set s [expr {$s + 1.0/$r}] }; expr {1.0/$s} }
set RT [design::get r_t_ohm]; set R0 50.0
set voff [expr {sqrt(4*$kT*$RT)*$R0/($R0+$RT)}]
fig noise_off_pv [expr {$voff*1e12}]
row "tuner off: sqrt(4kT R_T) R0/(R0+R_T)" [format "%.0f pV/rtHz" [expr {$voff*1e12}]] "paper: 450 pV/rtHz"
proc von {rt ib} {
    global kT q RT R0
    set p [par $rt $R0]
    set v1 [expr {sqrt(4*$kT*$RT)*$p/($p+$RT)}]
    set v2 [expr {sqrt(2*$q*$ib)*[par $R0 $rt $RT]}]
    expr {sqrt($v1*$v1+$v2*$v2)}
}
# the paper's R_TUNE at I_BIAS = 1 mA is not printed; find the one that gives its 340 pV
set rp 10.0
while {[von $rp 250e-6]*1e12 < 340 && $rp < 500} { set rp [expr {$rp+0.5}] }
row "paper on, I_b = 250 uA: R_TUNE that gives 340 pV" [format "%.1f Ohm" $rp] "paper: 340 pV/rtHz"
set rt1 [b typ rtune_it_1000u_ohm]; set ib1 [expr {[b typ ibase_it_1000u_ua]*1e-6}]
set von1 [expr {[von $rt1 $ib1]*1e12}]
fig noise_on_pv $von1
row [format "ours on, I_T = 1 mA (M = %.0f at typ): R_TUNE, I_b" [expr {255.0*1000/$itfs}]] [format "%.1f Ohm, %.2f uA" $rt1 [expr {$ib1*1e6}]]
row "  -> v_t at node A (eqs. 9-10)" [format "%.0f pV/rtHz" $von1] "paper: 340 pV/rtHz"
puts "   On < off: R_TUNE || R0 shunts R_T's noise; the base shot noise (2 q I_b) is negligible."
# power budget: replica branch I_DAC,FS (PTAT) + reference, DAC unit and servo overhead
set idac [expr {$itfs/[design::get replica_ratio]*1e-6}]
set iover 250e-6
puts [format "   power at M = 255: I_DAC,FS %.0f uA (PTAT) + overhead %.0f uA (reference, DAC bias, servo, trim ladder; budget)" \
          [expr {$idac*1e6}] [expr {$iover*1e6}]]
foreach {c vdd} {typ 3.3 slow 3.0 fast 3.6} {
    set p [expr {$vdd*($idac*$ptat($c) + $iover)*1e3}]
    puts [format "     %-5s %.1f V  %.2f mW" $c $vdd $p]
    fig power_budget_${c}_mw $p
}
row "worst power budget" [format "%.2f mW" [expr {max($H(power_budget_typ_mw),$H(power_budget_slow_mw),$H(power_budget_fast_mw))}]] "paper: 4 mW"
set amax 0.04e6
set llen [expr {$ltl*1e6 + [design::get lead_in_um] + [design::get lead_end_um] + 40.0}]
set strip [expr {$amax/$llen}]
fig strip_width_um $strip
row "area: 0.04 mm2 over l_TL + leads + 40 um (pins)" [format "%.0f um long: strip %.0f um wide" $llen $strip] "paper: 0.04 mm2 (Fig. 5)"
puts "   Budget across the strip: line 2.4 um + 10 um to the shifted ground + TAR cells (about 8 um)"
puts "   + base resistors and steering switches (about 12 um) + decoder (about 18 um); the DAC, the"
puts "   replica servo and the reference sit at the far end within the 40 um."

# ---------- 7. line model ----------------------------------------------------------------
hdr "7. The line model"
set gen [file join $glancel::root build gen line31.hand.spice]
gen_line -o $gen
puts "   tools/gen_line.tcl wrote [file tail $gen]: 31 pi sections of l_s = [format %.2f [expr {$ls*1e6}]] um,"
puts [format "   L = %.2f pH, C' l_s = %.3f fF, R = %.3f Ohm per section (TopMetal2 %.1f mOhm/sq x 3 um," \
          [expr {$L*$ls*1e12}] [expr {$C*$ls*1e15}] [expr {$rs*$ls*1e3}] [expr {[kit_tm2_rsheet]*1e3}]]
puts "   skin depth at 60 GHz on the strip's perimeter). Loss: series R only, frequency fixed at f0"
puts "   (R moves +-3 % over 57-64 GHz; neglected). The off cells' loss is in their model, not here."
fig ladder_l_ph [expr {$L*$ls*1e12}]
fig ladder_c_ff [expr {$C*$ls*1e15}]
puts "\nDone."
