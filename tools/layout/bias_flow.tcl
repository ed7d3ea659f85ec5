#!/usr/bin/env tclsh
# Glancel bias core layout flow (issue 4): layout, kit DRC, kit LVS, parasitic extraction.
#
#   tclsh tools/layout/bias_flow.tcl layout  kit PCells (npn13G2 Nx=1, the rppd and cmim sizes of
#                                            cells/bias/bias.spice, the TAR unit's devices) + the
#                                            Magic script cells/bias/layout.tcl -> build/layout/bias.gds
#   tclsh tools/layout/bias_flow.tcl drc     kit DRC, full deck, --no_density
#   tclsh tools/layout/bias_flow.tcl lvs     kit LVS (deep, sizes compared) against the netlist that
#                                            tools/layout/bias_lvs_netlist.tcl writes from the schematic
#   tclsh tools/layout/bias_flow.tcl pex     klayout-pex 2.5D CC (MIM black-boxed) -> build/pex/bias_pex.spice
#   tclsh tools/layout/bias_flow.tcl ... -gds FILE -results DIR   (the planted-fault tests: a copy;
#                                            results in DIR/layout)
# Results (build/results/layout/<name>.typ.txt, written aside and renamed, only after a clean run):
#   bias_layout: bias_bbox_um2, bias_width_um, bias_height_um   bias_drc: bias_drc_errors
#   bias_lvs: bias_lvs_match
#
# The extracted view (build/pex/bias_pex.spice) is what the benches include instead of
# cells/bias/bias.spice (with cells/tar/tar.spice): subckt bias with the schematic's ports. kpex
# flattens; so that one bench serves both views, the replica diode QR of the magnitude target
# (net dq_m in the layout) is taken out of the extracted netlist and put back through subcircuits
# named as in the schematic (xc -> xtm -> xqr), where the benches read its emitter current. As in
# the schematic, the bias core's Nx=1 HBTs run with selft=0, and every poly resistor gets the kit's
# postsim=1 (kpex extracts the body capacitance the model would otherwise add again; README).
source [file join [file dirname [info script]] flowlib.tcl]

set root $glancel::root
set B [file join $root build]
set L [file join $B layout]
set R [file join $B results layout]
set gds [file join $L bias.gds]

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc result {name lines} {
    global R
    set t "# written by tools/layout/bias_flow.tcl [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]\n"
    foreach {k v c} $lines {
        if {$c ne ""} { append t "# $c\n" }
        append t "$k = $v\n"
    }
    glancel::write_atomic [file join $R $name.typ.txt] $t
    puts "result $name: [string map {\n { }} [regsub -all -line {^#.*\n} $t {}]]"
}
proc clear_result {name} { global R; file delete -force [file join $R $name.typ.txt] }

# the PCells the layout needs: from the schematic's device sizes
proc pcell_specs {} {
    # every npn13G2 (by Nx), rppd/rhigh and cap_cmim size of the bias core's schematic and of the
    # TAR unit it uses as replica: the names cells/bias/layout.tcl places (bias_npn<Nx>,
    # bias_<model>_<w>_<l> in um, '.' written 'p')
    global root
    set specs {}; set seen {}
    foreach f [list [file join $root cells tar tar.spice] [file join $root cells bias bias.spice]] {
        regsub -all {\n\+} [readf $f] " " t
        foreach l [split $t \n] {
            set w [regexp -all -inline {\S+} $l]
            if {![string match -nocase x* [lindex $w 0]]} continue
            set p [dict create]; set model ""
            foreach tok [lrange $w 1 end] {
                if {[regexp {^([A-Za-z]+)=(\S+)$} $tok -> k v]} { dict set p [string tolower $k] $v } else { set model $tok }
            }
            switch -- $model {
                npn13G2 { set nx [dict get $p nx]; set name bias_npn$nx; set spec "$name=npn13G2:Nx=$nx" }
                rppd - rhigh - cap_cmim {
                    set wu [um [dict get $p w]]; set lu [um [dict get $p l]]
                    set kind [expr {$model eq "cap_cmim" ? "cmim" : $model}]
                    set name [format "bias_%s_%s_%s" $kind [string map {. p} [format %g $wu]] [string map {. p} [format %g $lu]]]
                    set spec "$name=$kind:w=[format %g $wu]u,l=[format %g $lu]u"
                }
                default continue
            }
            if {$name in $seen} continue
            lappend seen $name; lappend specs $spec
        }
    }
    return $specs
}
proc um {v} {
    if {[regexp {^([0-9.eE+-]+)u$} $v -> x]} { return $x }
    if {[regexp {^[0-9.eE+-]+$} $v]} { return [expr {$v*1e6}] }
    error "unknown size '$v'"
}

proc do_layout {} {
    global L root gds
    clear_result bias_layout
    set t0 [clock milliseconds]
    set pc [file join $L bias_pcells.gds]
    layflow::gen_pcells $pc [pcell_specs]
    layflow::magic [file join $root cells bias layout.tcl] \
        [list glancel_pcells $pc glancel_outdir $L glancel_kpy [layflow::kpy] glancel_root $root] \
        $gds [file join $L magic_bias.log]
    set b [layflow::bbox $gds bias]
    lassign $b x1 y1 x2 y2 a
    result bias_layout [list bias_bbox_um2 $a "bias bbox (um) [lrange $b 0 3]" \
        bias_width_um [format %.3f [expr {$x2-$x1}]] "" bias_height_um [format %.3f [expr {$y2-$y1}]] ""]
    puts "layout: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

proc drc_summary {res} {
    lassign $res n cats
    return "$n ([join [lmap {k v} $cats {string cat $k:$v}] {, }])"
}
proc do_drc {} {
    global L gds
    clear_result bias_drc
    if {![file exists $gds]} { glancel::die "missing $gds: run the layout first" }
    set r [layflow::drc $gds bias [file join [file dirname $gds] drc_bias]]
    result bias_drc [list bias_drc_errors [lindex $r 0] "kit DRC, full deck, --no_density: [drc_summary $r]"]
}
proc lvs_netlist {out} {
    global root
    exec [info nameofexecutable] [file join $root tools layout bias_lvs_netlist.tcl] -o $out -top bias -clone tar_unit:bias_tar_unit:bias* \
        [file join $root cells tar tar.spice] [file join $root cells bias bias.spice]
}
proc do_lvs {} {
    global L gds
    clear_result bias_lvs
    if {![file exists $gds]} { glancel::die "missing $gds: run the layout first" }
    set net [file join [file dirname $gds] bias.lvs.cir]
    lvs_netlist $net
    lassign [layflow::lvs $gds bias $net [file join [file dirname $gds] lvs_bias]] ok why
    result bias_lvs [list bias_lvs_match $ok "kit LVS (deep, sizes compared) vs cells/bias/bias.spice[expr {$ok ? "" : ": $why"}]"]
}

# ---- parasitic extraction and the simulation view
proc do_pex {} {
    global B L root gds
    set P [file join $B pex]
    set kpex [file join $B pex-venv bin kpex]
    if {![file executable $kpex]} { glancel::die "missing $kpex: run 'make pex-venv' first" }
    if {![file exists $gds]} { glancel::die "missing $gds: run the layout first" }
    set out [file join $P bias_pex.spice]
    file delete -force $out
    set run [file join $P kpex_bias]
    file delete -force $run
    set t0 [clock milliseconds]
    set rc [layflow::run [file join $P kpex_bias.log] $kpex extract --pdk ihp-sg13g2 --gds $gds \
                --cell bias --2.5D --mode CC --blackbox true --out-dir $run]
    set tx [expr {([clock milliseconds]-$t0)/1000.0}]
    set found [glob -nocomplain -directory $run */bias_k25d_pex_netlist.spice]
    if {$rc || [llength $found] != 1} { glancel::die "kpex failed (exit $rc, log [file join $P kpex_bias.log])" }
    set text [readf [lindex $found 0]]
    regsub -all {\n\+} $text " " text
    set sports [layflow::schematic_ports [file join $root cells bias bias.spice] bias]
    set body {}; set kports {}; set nq 0; set qline ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+bias\s+(.*)$} $l -> p]} { set kports [regexp -all -inline {\S+} $p]; continue }
        if {[regexp -nocase {^\s*\.ends} $l]} continue
        if {[regexp -nocase {^\s*(\*|\.end\M)} $l] || [string trim $l] eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        set model ""
        foreach t [lrange $w 1 end] { if {[string first = $t] < 0} { set model $t } }
        if {$model eq "npn13G2" && [lsearch -exact $w Nx=1] >= 0} {
            lappend w selft=0
            # the magnitude target's replica diode: collector and base on dq_m
            if {[lindex $w 1] eq "dq_m" && [lindex $w 2] eq "dq_m"} { incr nq; set qline $w; continue }
        }
        if {$model in {rppd rhigh rsil}} { lappend w postsim=1 }
        lappend body [join $w]
    }
    if {![llength $kports]} { glancel::die "kpex netlist: no .subckt bias" }
    foreach p $sports {
        if {$p ni $kports} { glancel::die "kpex netlist: port $p of the schematic's bias is missing (kpex ports {$kports})" }
    }
    if {"dq_m" ni $kports} { glancel::die "kpex netlist: no net dq_m (the layout's label on QR's node)" }
    if {$nq != 1} { glancel::die "kpex netlist: expected one diode-connected npn13G2 on dq_m (QR), found $nq" }
    # kpex makes ports of labelled internal nets too: in the wrapper they get nodes of their own
    set conn {}
    foreach p $kports {
        if {$p in $sports} { lappend conn $p } else { lappend conn "k_[regsub -all {[^A-Za-z0-9_]} $p {}]" }
    }
    set qn [string map {\\ {}} [lindex $qline 1]]
    set qe [lindex $qline 3]; set qs [lindex $qline 4]
    foreach x [list $qe $qs] { if {$x ni $sports} { glancel::die "kpex netlist: QR's emitter/substrate '$x' is not a port (want gnd)" } }
    set qparams [lrange $qline 6 end]
    set t "* bias_pex: extracted view of the bias core (cell bias of build/layout/bias.gds), klayout-pex\n"
    append t "* 2.5D CC (--blackbox true), written by tools/layout/bias_flow.tcl. Include it with\n"
    append t "* cells/tar/tar.spice instead of cells/bias/bias.spice. Selft=0 on the Nx=1 HBTs and\n"
    append t "* postsim=1 on the resistors as in the schematic; QR (the replica diode on dq_m) sits in\n"
    append t "* subcircuits xc/xtm/xqr so that benches find it under the schematic's name.\n"
    append t "* kpex [format %.1f $tx] s\n\n"
    append t ".subckt bias [join $sports]\n"
    append t "Xk [join $conn] bias_kpex\n"
    append t "Xc k_dq_m $qe bias_pex_c\n"
    append t ".ends bias\n\n"
    append t ".subckt bias_pex_c dq e\nXtm dq e bias_pex_tm\n.ends bias_pex_c\n\n"
    append t ".subckt bias_pex_tm dq e\nXqr dq dq e e npn13G2 [join $qparams]\n.ends bias_pex_tm\n\n"
    append t ".subckt bias_kpex [join $kports]\n"
    append t [join $body \n]\n
    append t ".ends bias_kpex\n"
    glancel::write_atomic $out $t
    puts "pex: wrote $out (kpex [format %.1f $tx] s, [llength $body] elements)"
}

set args $argv; set cmds {}
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -gds     { set args [lassign $args gds]; set gds [file normalize $gds] }
        -results { set args [lassign $args R]; set R [file join [file normalize $R] layout] }
        layout - drc - lvs - pex { lappend cmds $a }
        default  { glancel::die "usage: bias_flow.tcl ?layout? ?drc? ?lvs? ?pex? ?-gds FILE? ?-results DIR?" }
    }
}
if {![llength $cmds]} { set cmds {layout drc lvs} }
foreach c $cmds {
    if {[catch do_$c e]} { glancel::die "$c: $e" }
}
