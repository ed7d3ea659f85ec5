#!/usr/bin/env tclsh
# Write the leakage phasor grids the cancellation bench holds the tuner against.
#   tclsh tests/cases/gen_grids.tcl ?OUTDIR?      (default: this folder)
# Model (ideal coupler, paper Sec. III-C): the TX leakage at the RX input with the tuner off is
# A = S41 * V_PA, |S41| = 10^(-isolation/20), any phase. The tuner adds B = S31 S43 Gamma V_PA
# with |S31| = |S43| = 1/sqrt(2); the common phase of S31 S43 is absorbed into the leakage phase,
# so B = 0.5 Gamma (V_PA = 1). Depth is measured as in the paper's eq. 14: relative to the
# tuner-off state, 20 log10(|A + 0.5 Gamma_off| / |A + 0.5 Gamma(M,P)|).
#
# File format (tab separated, one header line, '#' comment lines above it):
#   id  iso_db  phase_deg  re  im
# re, im: the leakage phasor A (normalised to V_PA) for that isolation and phase.
#   grid22.tsv   : 22 dB, phase 0..359 deg every 1 deg (360 phasors)
#   grid1925.tsv : 19..25 dB every 1 dB, phase 0..359 every 1 deg (2520 phasors)
set out [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [info script]]}]
proc grid {file isos} {
    set pi [expr {acos(-1)}]
    set fh [open $file.tmp w]
    puts $fh "# leakage phasors at the RX input, tuner off (tests/cases/gen_grids.tcl; do not edit)"
    puts $fh "# ideal coupler, |S31| = |S43| = 1/sqrt(2): cancellation needs 0.5 Gamma = -A"
    puts $fh "id\tiso_db\tphase_deg\tre\tim"
    set id 0
    foreach iso $isos {
        set a [expr {pow(10.0, -$iso/20.0)}]
        for {set p 0} {$p < 360} {incr p} {
            set t [expr {$p*$pi/180.0}]
            puts $fh [format "%d\t%g\t%d\t%.9f\t%.9f" $id $iso $p [expr {$a*cos($t)}] [expr {$a*sin($t)}]]
            incr id
        }
    }
    close $fh
    file rename -force $file.tmp $file
}
grid [file join $out grid22.tsv] {22}
grid [file join $out grid1925.tsv] {19 20 21 22 23 24 25}
