#!/usr/bin/env tclsh
# Write the loaded-line ladder as a SPICE subcircuit.
#   tclsh tools/gen_line.tcl ?-l NH_PER_M? ?-c PF_PER_M? ?-len UM? ?-n SECTIONS? ?-rs OHM_PER_MM?
#                            ?-name NAME? ?-o FILE?
# Defaults come from spec/design.tcl: 31 sections of l_s each, per-metre L and C from the
# paper's EM figures (645 nH/m, 135 pF/m), series loss from TopMetal2 with skin effect at f0
# (tools/line_loss in hand/hand.tcl gives the Ohm/mm figure; default here is the same formula).
#
# Model: n symmetric pi sections  C/2 - (R + L) - C/2 ; adjacent halves merge, so the n+1 nodes
# carry C*l_s inside and C*l_s/2 at both ends. Node k (1..n+1) is where TAR cell k sits.
# Two leads of the same strip: pin -> node 1 (-lead_in um) and node n+1 -> pend (-lead_end um,
# to R_T). The leads' series inductance matches the end nodes' extra shunt capacitance (cell and
# R_T parasitics), which would otherwise reflect and ripple the phase steps (hand/hand.tcl).
# -stub_ff: the pre-layout estimate of each cell's wiring capacitance (emitter stub and the device's
# own emitter metal, spec/design.tcl c_stub_ff), added at every cell node for the schematic view;
# the extracted view is written with -stub_ff 0 because the extraction carries the real wiring.
# -stub_rf_ff, -stub_nt_ff: the same for the RF pin (match capacitor's wiring) and the termination
# node (R_T's and the termination TAR's wiring).
# Ports: pin n1 .. n<N+1> pend gnd. Only the per-metre line is here: the TAR cells, the termination
# and any extracted wiring are added by the caller, so nothing is counted twice.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root spec design.tcl]

# TopMetal2 (Magic layer metal7) sheet resistance in Ohm/sq, read from the kit's Magic extraction
# rules (first, nominal, set of 'resist' lines).
proc kit_tm2_rsheet {} {
    set f [file join [glancel::need_pdk] libs.tech magic ihp-sg13g2-extract.tech]
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp {resist\s+\(allm7\)/metal7\s+([0-9.]+)} $t -> r]} { error "no metal7 sheet resistance in $f" }
    return [expr {$r*1e-3}]
}

proc line_rs_ohm_per_mm {f_hz rsheet w_um t_um} {
    # Skin-effect series resistance of a rectangular strip: rho = Rsheet*t; the current flows in
    # a skin depth on the strip's perimeter (upper bound on area, so a lower bound on R) and never
    # less than the DC value. Ground-return loss is not modelled (ground shifted 10 um aside).
    set mu0 [expr {4e-7*acos(-1)}]
    set rho [expr {$rsheet*$t_um*1e-6}]
    set delta [expr {sqrt($rho/(acos(-1)*$f_hz*$mu0))}]
    set w [expr {$w_um*1e-6}]; set t [expr {$t_um*1e-6}]
    set dmin [expr {min($delta, $t/2.0)}]
    set area_ac [expr {2.0*($w+$t)*$dmin}]
    set r_ac [expr {$rho/min($area_ac, $w*$t)}]
    return [list [expr {$r_ac*1e-3}] [expr {$delta*1e6}]]
}

proc gen_line {args} {
    set o [dict create -l [design::get l_tl_nh_per_m] -c [design::get c_tl_pf_per_m] \
           -len [expr {[design::get n_sections]*[design::get ls_um]}] -n [design::get n_sections] \
           -rs "" -name line31 -o "" -lead_in [design::get lead_in_um] -lead_end [design::get lead_end_um] \
           -stub_ff [design::get c_stub_ff] -stub_rf_ff [design::get c_wire_rf_ff] -stub_nt_ff [design::get c_wire_nt_ff]]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "gen_line: unknown option $k" }
        if {$k ni {-name -o -rs -lead_in -lead_end -stub_ff -stub_rf_ff -stub_nt_ff} && (![string is double -strict $v] || $v <= 0)} {
            error "gen_line: $k must be a positive number, got '$v'"
        }
        if {$k in {-rs -lead_in -lead_end -stub_ff -stub_rf_ff -stub_nt_ff} && (![string is double -strict $v] || $v < 0)} {
            error "gen_line: $k must be a number >= 0, got '$v'"
        }
        dict set o $k $v
    }
    set lpm [dict get $o -l]; set cpm [dict get $o -c]; set len [dict get $o -len]
    set n [dict get $o -n]; set rs [dict get $o -rs]; set name [dict get $o -name]; set out [dict get $o -o]
    if {$n != int($n) || $n < 1} { error "gen_line: -n must be a positive integer" }
    set n [expr {int($n)}]
    if {$rs eq ""} { set rs [lindex [line_rs_ohm_per_mm [expr {[design::get f0_ghz]*1e9}] [kit_tm2_rsheet] \
                                      [design::get tm2_width_um] [design::get tm2_thick_um]] 0] }
    set ls [expr {$len/$n}]
    set lsec [expr {$lpm*1e-9*$ls*1e-6}]
    set csec [expr {$cpm*1e-12*$ls*1e-6}]
    set rsec [expr {$rs*$ls*1e-3}]
    set lin [dict get $o -lead_in]; set lend [dict get $o -lead_end]
    set ports {pin}
    for {set k 1} {$k <= $n+1} {incr k} { lappend ports n$k }
    lappend ports pend
    set s "* $name: loaded-line ladder written by tools/gen_line.tcl -- do not edit\n"
    append s [format "* %d sections of %.4g um, L = %g nH/m, C = %g pF/m, Rs = %.4g Ohm/mm (TopMetal2, skin effect at f0)\n" $n $ls $lpm $cpm $rs]
    append s [format "* per section: L = %.5g pH, C = %.5g fF, R = %.5g Ohm\n" [expr {$lsec*1e12}] [expr {$csec*1e15}] $rsec]
    append s [format "* leads: %g um from the RF pin to node 1, %g um from node %d to R_T\n" [dict get $o -lead_in] [dict get $o -lead_end] [expr {$n+1}]]
    append s [format "* pre-layout estimate of each cell's wiring (emitter stub, device metal): %g fF per node,\n* %g fF at the RF pin, %g fF at the termination node\n" [dict get $o -stub_ff] [dict get $o -stub_rf_ff] [dict get $o -stub_nt_ff]]
    append s "* ports: pin (RF pin), n1 .. n[expr {$n+1}] (cell nodes), pend (R_T), gnd\n"
    append s [format ".param %s_zu=%.6g\n" $name [expr {sqrt($lpm*1e-9/($cpm*1e-12))}]]
    append s ".subckt $name [join $ports { }] gnd\n"
    for {set k 1} {$k <= $n} {incr k} {
        set j [expr {$k+1}]
        append s [format "R%d n%d m%d %.6g\n" $k $k $k $rsec]
        append s [format "L%d m%d n%d %.6g\n" $k $k $j $lsec]
    }
    set stub [expr {[dict get $o -stub_ff]*1e-15}]
    for {set k 1} {$k <= $n+1} {incr k} {
        set c [expr {($k == 1 || $k == $n+1) ? $csec/2 : $csec}]
        append s [format "C%d n%d gnd %.6g\n" $k $k $c]
        if {$stub > 0} { append s [format "Cs%d n%d gnd %.6g\n" $k $k $stub] }
    }
    # leads: the strip before node 1 (to the RF pin) and after node n+1 (to R_T), same per-metre
    # figures, one pi section each; a zero-length lead is a 1 uOhm link (a model connector)
    foreach {a b len2 tag} [list pin n1 $lin in n[expr {$n+1}] pend $lend end] {
        if {$len2 == 0} { append s "R$tag $a $b 1e-6\n"; continue }
        set l2 [expr {$lpm*1e-9*$len2*1e-6}]; set c2 [expr {$cpm*1e-12*$len2*1e-6}]; set r2 [expr {$rs*$len2*1e-3}]
        append s [format "R%s %s m%s %.6g\nL%s m%s %s %.6g\nC%sa %s gnd %.6g\nC%sb %s gnd %.6g\n" \
                      $tag $a $tag $r2 $tag $tag $b $l2 $tag $a [expr {$c2/2}] $tag $b [expr {$c2/2}]]
    }
    # the wiring at the RF pin (the match capacitor's connection) and at the termination node
    # (R_T's and the termination TAR's connections): pre-layout estimates, 0 in the extracted view
    foreach {nd v tag} [list pin [dict get $o -stub_rf_ff] rf pend [dict get $o -stub_nt_ff] nt] {
        if {$v > 0} { append s [format "Cw%s %s gnd %.6g\n" $tag $nd [expr {$v*1e-15}]] }
    }
    append s ".ends $name\n"
    if {$out ne ""} { glancel::write_atomic $out $s }
    return $s
}

if {[info exists argv0] && [file tail $argv0] eq "gen_line.tcl"} {
    if {[catch {set s [gen_line {*}$argv]} e]} { glancel::die $e }
    if {"-o" ni $argv} { puts -nonewline $s }
}
