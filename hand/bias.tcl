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

# ---- unit: W/L = 0.1 at I_LSB (the gate line's voltage: V_ov about 0.73 V, gm/I_D 2.73 /V at typ from
# an operating point of the unit; every source of the DAC runs at this current density).
# Sources (cells/bias/bias.spice): fingers of W 4 L 5 um (8 units each); the three binary LSBs are single
# fingers of L 10 um (W 0.96 / 2 / 4.08 um, sized by simulation to 1 / 2 / 4 units within 0.2 %).
set gmid 2.73
# sigma of the current of one instance (total width Wt um, length Lt um), relative
proc sig_inst {Wt Lt} {
    global gmid avt ab dw dl
    set a [expr {$gmid*$avt/sqrt($Wt*$Lt)}]; set b [expr {$ab/sqrt($Wt*$Lt)}]
    set c [expr {$dw/($Wt*1e-6)}];          set d [expr {$dl/($Lt*1e-6)}]
    expr {sqrt($a*$a + $b*$b + $c*$c + $d*$d)}
}
# absolute sigma in LSB of a source of n units
proc sig_lsb {n Wt Lt} { expr {$n*[sig_inst $Wt $Lt]} }
set f1 [sig_inst 4.0 5.0]
puts [format "  finger W 4 L 5 um (8 units, 20 um2: 2.5 um2 per LSB): sigma I/I = %.3f %% (V_T %.3f %%, beta %.3f %%, dL %.3f %%)" \
          [expr {100*$f1}] [expr {100*$gmid*$avt/sqrt(20.0)}] [expr {100*$ab/sqrt(20.0)}] [expr {100*$dl/5e-6}]]
fig unit_sigma_pct [expr {100*$f1}]
# the sources: {name units W_total L}
set srcs {{b0 1 0.96 10} {b1 2 2.0 10} {b2 4 4.08 10} {b3 8 4.0 5} {b4 16 8.0 5}}
set seg {s 32 16.0 5}
puts "  DNL of the carries (sigma, LSB), segmented DAC: a0..a4 binary, a5..a7 -> 7 segments of 32 units:"
set worst 0
for {set k 1} {$k <= 4} {incr k} {
    lassign [lindex $srcs $k] nm n w l
    set v [expr {pow([sig_lsb $n $w $l],2)}]
    for {set i 0} {$i < $k} {incr i} { lassign [lindex $srcs $i] - m w2 l2; set v [expr {$v + pow([sig_lsb $m $w2 $l2],2)}] }
    set sg [expr {sqrt($v)}]
    puts [format "    %3d -> %3d   sigma %.3f LSB" [expr {$n-1}] $n $sg]
    set worst [expr {max($worst,$sg)}]
}
lassign $seg - n w l
set v [expr {pow([sig_lsb $n $w $l],2)}]
foreach sr $srcs { lassign $sr - m w2 l2; set v [expr {$v + pow([sig_lsb $m $w2 $l2],2)}] }
set sgs [expr {sqrt($v)}]
puts [format "    32k-1 -> 32k (k = 1..7: one segment on, a0..a4 off; 63 units)   sigma %.3f LSB" $sgs]
set worst [expr {max($worst,$sgs)}]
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
puts [format "  worst carry (a segment carry): 0.5 LSB is %.1f sigma; P(|DNL| > 0.5 LSB) = %.1e per carry and run" $z $p]
puts [format "  -> expected failures (7 segment carries): %.1e in 40 runs, %.1e in 500 runs" [expr {7*40*$p}] [expr {7*500*$p}]]
fig dnl_margin_sigma $z
# the same unit as a plain binary DAC (bit k = one instance of 2^k units, W 4 L 5 fingers): the
# 127 -> 128 carry brings 255 units into play, and the dL of the 128-unit instance (correlated over
# its 16 fingers) adds 128 x 0.06 % on its own
set v [expr {pow([sig_lsb 128 64.0 5],2)}]
foreach sr [concat $srcs {{b5 32 16.0 5} {b6 64 32.0 5}}] { lassign $sr - m w2 l2; set v [expr {$v + pow([sig_lsb $m $w2 $l2],2)}] }
set sgb [expr {sqrt($v)}]
puts [format "  the same sources as a binary DAC: 127 -> 128 sigma %.3f LSB, 0.5 LSB = %.1f sigma, P = %.1e per run" \
          $sgb [expr {0.5/$sgb}] [tail2 [expr {0.5/$sgb}]]]
puts "  -> the segments keep the worst carry at 63 units: the unit's gate area is 2.5 um2 per LSB (the"
puts "     binary DAC of the first design needed W 1 L 10 um, 10 um2 per LSB, for 6.3 sigma)."
fig dnl_sigma_binary_same_unit_lsb $sgb
# ---- reference: I_ref = V_T ln 8 / R1, R1 = four rppd units in parallel
set kT 0.025865; set rsh 260.0; set wu 0.5; set lu 19.0
set ru [expr {$rsh*$lu/($wu+0.006) + 2*35e-6/($wu*1e-6)}]
set iref [expr {$kT*log(8)/($ru/4)}]
puts [format "  reference: R_u = rppd %.1f x %.1f um = %.0f Ohm (typ), R1 = R_u/4: V_T ln 8 / R1 = %.1f uA" $wu $lu $ru [expr {$iref*1e6}]]
puts [format "    the DAC gate line carries I_ref into a 32-unit diode: I_LSB = I_ref/32 = %.3f uA (simulated 0.735 uA:" [expr {$iref/32*1e6}]]
puts "    the core's base currents and the mirrors' V_DS add about 8 %; R_u was set by simulation)"
fig iref_hand_ua [expr {$iref*1e6}]
puts "    rppd: +-10 % over the kit's corners (res_bcs/res_wcs), +170 ppm/K: the full scale follows the"
puts "    resistor's corner (-12 % at slow, +14 % at fast); the radar's calibration picks M per corner."

# ---- power at M = 255 (typ): core currents
set idac [expr {$itfs/$ratio}]
set icore [expr {$iref*1e6 + $iref*1e6 + $iref*1e6}]
puts [format "  supply current, typ, M = 255 (estimate): DAC %.0f uA (always on: steered to the target or to" $idac]
puts [format "    ground) + termination DAC (64 units) %.0f uA + reference and gate line (I_ref in the core, P3 and" \
          [expr {64*$ilsb}]]
puts [format "    the gate-line diode) %.0f uA + targets 2 x 12 uA" $icore]
puts "    + servos (2 x (1 + 4) units + the base currents: 40 uA at M = 255) + CTAT 24 uA + trim 30 uA"
set itot [expr {$idac + 64*$ilsb + $icore + 24 + 2*5*$ilsb + 40 + 24 + 30 + 12}]
puts [format "    = %.0f uA: %.2f mW at 3.3 V (simulated: 590 uA, 1.95 mW)" $itot [expr {3.3*$itot/1e3}]]
fig power_hand_mw [expr {3.3*$itot/1e3}]
