#!/usr/bin/env tclsh
# Glancel bias core (issue 4): hand numbers for the DAC unit size, the reference and the power.
#   tclsh hand/bias.tcl            prints the report; lines 'HAND name = value' for tests
# Mismatch data are read from the kit's model file (sg13g2_moshv_mismatch.lib): the hv PMOS draws
# delvto with sigma A_VT/sqrt(W L), factuo (beta) with sigma A_B/sqrt(W L), and w, l with an
# absolute sigma (dw, dl) per instance, whatever its size.
source [file join [file dirname [info script]] .. tools lib.tcl]
source [file join $glancel::root spec design.tcl]
if {[catch {set kit [glancel::need_pdk]} e]} { glancel::die $e }

proc kitparam {file name} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regexp -line "^\\.param\\s+${name}\\s*=\\s*(\\S+)" $t -> v]} { glancel::die "hand/bias: $name not found in $file" }
    return $v
}
set mm [file join $kit libs.tech ngspice models sg13g2_moshv_mismatch.lib]
set avt [kitparam $mm sg13g2_hv_pmos_delvto_mm]   ;# V um
set ab  [kitparam $mm sg13g2_hv_pmos_factuo_mm]   ;# relative, um
set dw  [kitparam $mm sg13g2_hv_pmos_dw_mm]       ;# m, per instance
set dl  [kitparam $mm sg13g2_hv_pmos_dl_mm]       ;# m, per instance
proc fig {k v} { puts [format "HAND %s = %.6g" $k $v] }
puts "Bias core hand numbers (issue 4)"
puts [format "  kit hv PMOS mismatch: A_VT = %.2f mV um, A_beta = %.2f %% um, dW = dL = %.0f nm (per instance)" \
          [expr {$avt*1e3}] [expr {$ab*100}] [expr {$dw*1e9}]]

# ---- full scale and the unit current
set itfs [design::get it_fs_ua]; set ratio [design::get replica_ratio]; set bits [design::get dac_bits]
set nfs [expr {(1<<$bits) - 1}]
set ilsb [expr {$itfs/$ratio/$nfs}]
puts [format "  I_T,FS %.0f uA at 27 C, replica ratio %d: I_DAC,FS %.1f uA, I_LSB %.4f uA (PTAT)" $itfs $ratio [expr {$itfs/$ratio}] $ilsb]
fig i_lsb_ua $ilsb

# ---- unit device: W = 1 um, L = 10 um; gm/I_D at I_LSB from an operating point of the unit at typ
# (benches: the unit on the gate line at V_SG = 1.38 V carries 0.735 uA with gm = 2.01 uS)
set W 1.0; set L 10.0; set gmid 2.73
set svt [expr {$avt/sqrt($W*$L)}]
set sb  [expr {$ab/sqrt($W*$L)}]
puts [format "  unit W = %.1f um, L = %.1f um (area %.0f um2): sigma V_T %.2f mV, gm/I_D %.2f /V (strong inversion, V_ov about 0.73 V)" \
          $W $L [expr {$W*$L}] [expr {$svt*1e3}] $gmid]
# sigma of the current of an n-unit device (one instance of width n W), relative, and absolute in LSB
proc sig_rel {n} {
    global gmid svt sb dw dl W L
    set a [expr {$gmid*$svt/sqrt($n)}]; set b [expr {$sb/sqrt($n)}]
    set c [expr {$dw/($n*$W*1e-6)}];    set d [expr {$dl/($L*1e-6)}]
    expr {sqrt($a*$a + $b*$b + $c*$c + $d*$d)}
}
puts [format "  one unit: sigma I/I = %.3f %% (V_T %.3f %%, beta %.3f %%, dW %.3f %%, dL %.3f %%)" \
          [expr {100*[sig_rel 1]}] [expr {100*$gmid*$svt}] [expr {100*$sb}] [expr {100*$dw/($W*1e-6)}] [expr {100*$dl/($L*1e-6)}]]
fig unit_sigma_pct [expr {100*[sig_rel 1]}]
# DNL of the carry 2^k - 1 -> 2^k: bit k against bits 0..k-1 (independent instances)
puts "  DNL of the major carries (sigma, LSB), binary DAC, bit k = one instance of 2^k units:"
set worst 0
for {set k 1} {$k < $bits} {incr k} {
    set n [expr {1<<$k}]
    set v [expr {pow($n*[sig_rel $n],2)}]
    for {set i 0} {$i < $k} {incr i} { set m [expr {1<<$i}]; set v [expr {$v + pow($m*[sig_rel $m],2)}] }
    set s [expr {sqrt($v)}]
    puts [format "    %3d -> %3d   sigma %.3f LSB" [expr {$n-1}] $n $s]
    set worst [expr {max($worst,$s)}]
}
fig dnl_sigma_worst_lsb $worst
set z [expr {0.5/$worst}]
# two-sided Gaussian tail P(|x| > z sigma) (Abramowitz-Stegun 7.1.26 for erfc)
proc tail2 {z} {
    set x [expr {$z/sqrt(2.0)}]
    set t [expr {1.0/(1.0 + 0.3275911*$x)}]
    set y [expr {$t*(0.254829592 + $t*(-0.284496736 + $t*(1.421413741 + $t*(-1.453152027 + $t*1.061405429))))*exp(-$x*$x)}]
    return $y
}
set p [expr {[tail2 $z]}]
puts [format "  worst carry (127 -> 128): 0.5 LSB is %.1f sigma; P(|DNL| > 0.5 LSB) = %.1e per run (that carry)" $z $p]
puts [format "  -> expected failures: %.1e in 40 runs, %.1e in 500 runs" [expr {40*$p}] [expr {500*$p}]]
fig dnl_margin_sigma $z
# the same for a shorter unit at the same W and current: strong inversion, V_ov ~ sqrt(L), gm/I_D ~ 1/V_ov
proc worst_for {Lx} {
    global L gmid svt sb avt ab W bits
    set saveL $L; set saveg $gmid; set savev $svt; set saveb $sb
    set gmid [expr {$saveg*sqrt($saveL/$Lx)}]; set L $Lx
    set svt [expr {$avt/sqrt($W*$Lx)}]; set sb [expr {$ab/sqrt($W*$Lx)}]
    set n 128; set v [expr {pow($n*[sig_rel $n],2)}]
    for {set i 0} {$i < 7} {incr i} { set m [expr {1<<$i}]; set v [expr {$v + pow($m*[sig_rel $m],2)}] }
    set L $saveL; set gmid $saveg; set svt $savev; set sb $saveb
    return [expr {sqrt($v)}]
}
foreach Lx {5.0 2.5} {
    set s [worst_for $Lx]
    puts [format "  a unit of L = %.1f um (W = 1 um): worst carry sigma %.3f LSB, 0.5 LSB = %.1f sigma, P = %.1e per run" \
              $Lx $s [expr {0.5/$s}] [tail2 [expr {0.5/$s}]]]
}
puts "  -> L = 10 um keeps every run of a 500-run Monte Carlo well inside 0.5 LSB; at L = 5 um about one"
puts "     run in 800 would fail (half a run expected in 500), with no margin left for layout gradients."
# ---- reference: I_ref = V_T ln 8 / R1, R1 = four rppd units in parallel
set kT 0.025865; set rsh 260.0; set wu 0.5; set lu 19.0
set ru [expr {$rsh*$lu/($wu+0.006) + 2*35e-6/($wu*1e-6)}]
set iref [expr {$kT*log(8)/($ru/4)}]
puts [format "  reference: R_u = rppd %.1f x %.1f um = %.0f Ohm (typ), R1 = R_u/4: V_T ln 8 / R1 = %.1f uA" $wu $lu $ru [expr {$iref*1e6}]]
puts [format "    the DAC gate line carries 4 I_ref into 128 unit fingers: I_LSB = I_ref/32 = %.3f uA (simulated 0.735 uA:" [expr {$iref/32*1e6}]]
puts "    the core's base currents and the mirrors' V_DS add about 8 %; R_u was set by simulation)"
fig iref_hand_ua [expr {$iref*1e6}]
puts "    rppd: +-10 % over the kit's corners (res_bcs/res_wcs), +170 ppm/K: the full scale follows the"
puts "    resistor's corner (-12 % at slow, +14 % at fast); the radar's calibration picks M per corner."

# ---- power at M = 255 (typ): core currents
set idac [expr {$itfs/$ratio}]
set icore [expr {4*$iref*1e6 + $iref*1e6 + $iref*1e6}]
puts [format "  supply current, typ, M = 255 (estimate): DAC %.0f uA (always on: steered to the target or to" $idac]
puts [format "    ground) + termination DAC (64 units) %.0f uA + reference and gate line %.0f uA + targets 2 x 12 uA" \
          [expr {64*$ilsb}] $icore]
puts "    + servos (2 x (1 + 4) units + the base currents: 40 uA at M = 255) + CTAT 24 uA + trim 30 uA"
set itot [expr {$idac + 64*$ilsb + $icore + 24 + 2*5*$ilsb + 40 + 24 + 30 + 12}]
puts [format "    = %.0f uA: %.2f mW at 3.3 V (simulated: 660 uA, 2.18 mW)" $itot [expr {3.3*$itot/1e3}]]
fig power_hand_mw [expr {3.3*$itot/1e3}]
