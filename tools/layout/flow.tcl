#!/usr/bin/env tclsh
# Glancel layout flow (issue 3): layouts, kit DRC, kit LVS, parasitic extraction.
#
#   tclsh tools/layout/flow.tcl layout   PCells (kit) + Magic scripts -> build/layout/*.gds,
#                                        bounding boxes -> results
#   tclsh tools/layout/flow.tcl drc      kit DRC (full deck, --no_density) of tar_unit,
#                                        rfcore_cells and its extraction variant -> results
#   tclsh tools/layout/flow.tcl lvs      LVS netlists generated from cells/*.spice, kit LVS
#                                        (deep, sizes compared) of tar_unit, rfcore_cells -> results
#   tclsh tools/layout/flow.tcl pex      klayout-pex (2.5D, CC, MIM black-boxed) of the extraction
#                                        variant -> build/pex/rfcore_cells_pex.spice (rfcore_cells_pex
#                                        + a thin rfcore_cells wrapper), ngspice smoke decks, node
#                                        capacitances vs the schematic (build/pex/report.txt)
# Results (build/results/layout/<name>.typ.txt, 'name = value'): written aside and renamed,
# only after the tool ran cleanly; the old file is removed before the run.
#   tar_layout: tar_bbox_um2     rfcore_layout: rfcore_bbox_um2
#   tar_drc: tar_drc_errors      rfcore_drc: rfcore_drc_errors (full layout + extraction variant)
#   tar_lvs: tar_lvs_match       rfcore_lvs: rfcore_lvs_match
source [file join [file dirname [info script]] flowlib.tcl]
source [file join $glancel::root corners corners.tcl]

set root $glancel::root
set B [file join $root build]
set L [file join $B layout]
set R [file join $B results layout]

proc result {name lines} {
    global R
    set t "# written by tools/layout/flow.tcl [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]\n"
    foreach {k v c} $lines {
        if {$c ne ""} { append t "# $c\n" }
        append t "$k = $v\n"
    }
    glancel::write_atomic [file join $R $name.typ.txt] $t
    puts "result $name: [string map {\n { }} [regsub -all -line {^#.*\n} $t {}]]"
}

proc clear_result {name} { global R; file delete -force [file join $R $name.typ.txt] }

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

proc need_gds {f} { if {![file exists $f]} { glancel::die "missing $f: run 'make layout' first" } }

proc do_layout {} {
    global L
    clear_result tar_layout; clear_result rfcore_layout
    set t0 [clock milliseconds]
    layflow::gen_pcells [file join $L pcells.gds]
    layflow::build $L [file join $L pcells.gds]
    set tb [layflow::bbox [file join $L tar_unit.gds] tar_unit]
    set rb [layflow::bbox [file join $L rfcore_cells.gds] rfcore_cells]
    set pb [layflow::bbox [file join $L rfcore_cells_pex.gds] rfcore_cells]
    result tar_layout [list tar_bbox_um2 [lindex $tb 4] "tar_unit bbox (um) [lrange $tb 0 3]"]
    result rfcore_layout [list rfcore_bbox_um2 [lindex $rb 4] \
        "rfcore_cells bbox (um) [lrange $rb 0 3]; extraction variant [lrange $pb 0 3]"]
    puts "layout: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

proc drc_summary {res} {
    lassign $res n cats
    return "$n ([join [lmap {k v} $cats {string cat $k:$v}] {, }])"
}

proc do_drc {} {
    global L B
    clear_result tar_drc; clear_result rfcore_drc
    foreach f {tar_unit.gds rfcore_cells.gds rfcore_cells_pex.gds} { need_gds [file join $L $f] }
    set t0 [clock milliseconds]
    set r [layflow::drc [file join $L tar_unit.gds] tar_unit [file join $L drc_tar_unit]]
    result tar_drc [list tar_drc_errors [lindex $r 0] "kit DRC, full deck, --no_density: [drc_summary $r]"]
    set r1 [layflow::drc [file join $L rfcore_cells.gds] rfcore_cells [file join $L drc_rfcore_cells]]
    set r2 [layflow::drc [file join $L rfcore_cells_pex.gds] rfcore_cells [file join $L drc_rfcore_cells_pex]]
    result rfcore_drc [list rfcore_drc_errors [expr {[lindex $r1 0] + [lindex $r2 0]}] \
        "kit DRC, full deck, --no_density: layout [drc_summary $r1]; extraction variant [drc_summary $r2]"]
    puts "drc: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

proc do_lvs {} {
    global L
    clear_result tar_lvs; clear_result rfcore_lvs
    foreach f {tar_unit.gds rfcore_cells.gds} { need_gds [file join $L $f] }
    set t0 [clock milliseconds]
    layflow::lvs_netlists $L
    lassign [layflow::lvs [file join $L tar_unit.gds] tar_unit [file join $L tar_unit.lvs.cir] \
                 [file join $L lvs_tar_unit]] ok why
    result tar_lvs [list tar_lvs_match $ok "kit LVS (deep, sizes compared) vs cells/tar/tar.spice: [expr {$ok ? {match} : $why}]"]
    lassign [layflow::lvs [file join $L rfcore_cells.gds] rfcore_cells [file join $L rfcore_cells.lvs.cir] \
                 [file join $L lvs_rfcore_cells]] ok why
    result rfcore_lvs [list rfcore_lvs_match $ok "kit LVS (deep, sizes compared) vs cells/rfcore/rfcore.spice, line nodes = rf: [expr {$ok ? {match} : $why}]"]
    puts "lvs: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

# ---------------------------------------------------------------------------- extraction
# Read a SPICE file's subckt header (continuations joined): {name ports}
proc subckt_header {file want} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> name ports]} {
            if {$want eq "" || $name eq $want} { return [list $name [regexp -all -inline {\S+} $ports] $text] }
        }
    }
    error "$file: no .subckt $want"
}

# Sum of the kpex capacitors on each net of an extracted netlist: dict net -> fF
proc kpex_node_caps {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set d [dict create]
    foreach {- a b v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)f\s*$} $text] {
        dict set d $a [expr {([dict exists $d $a] ? [dict get $d $a] : 0.0) + $v}]
        dict set d $b [expr {([dict exists $d $b] ? [dict get $d $b] : 0.0) + $v}]
    }
    return $d
}

# kpex of tar_unit with and without its emitter via stack: {rf_total rf_without_stack} in fF
proc stub_estimate {P kpex} {
    global L
    set out {}
    set gds [file join $L tar_unit.gds]
    set bare [file join $P tar_unit_nostack.gds]
    set ops {}
    foreach l {29/0 30/0 49/0 50/0 66/0 67/0 125/0 126/0 133/0 134/0} { lappend ops cut:tar_unit:$l:-1.5,-1.5,1.5,1.5 }
    lappend ops clear:tar_unit:134/25 text:tar_unit:10/25:0.5,0:rf
    layflow::gds_edit $gds $bare {*}$ops
    foreach g [list $gds $bare] tag {unit bare} {
        set run [file join $P kpex_$tag]
        file delete -force $run
        set rc [layflow::run $run.log $kpex extract --pdk ihp-sg13g2 --gds $g --cell tar_unit \
                    --2.5D --mode CC --out-dir $run]
        set f [glob -nocomplain -directory $run */tar_unit_k25d_pex_netlist.spice]
        if {$rc || [llength $f] != 1} { error "kpex of $g failed (log $run.log)" }
        set c [kpex_node_caps [lindex $f 0]]
        if {![dict exists $c rf]} { error "kpex of $g: no capacitance on rf" }
        lappend out [dict get $c rf]
    }
    return $out
}

proc do_pex {} {
    global L B root env
    set P [file join $B pex]
    set kpex [file join $B pex-venv bin kpex]
    if {![file executable $kpex]} { glancel::die "missing $kpex: run 'make pex-venv' first" }
    set gds [file join $L rfcore_cells_pex.gds]
    need_gds $gds
    set kit [layflow::kit]
    glancel::need_tool ngspice
    set out [file join $P rfcore_cells_pex.spice]
    file delete -force $out [file join $P report.txt]
    set run [file join $P kpex]
    file delete -force $run
    set t0 [clock milliseconds]
    # --blackbox true: the MIM capacitor XCM stays a kit device (cap_cmim, the kit's model and
    # corners, as in the schematic); without it kpex drops the device and puts its plate
    # capacitance in as an ideal capacitor
    set rc [layflow::run [file join $P kpex.log] $kpex extract --pdk ihp-sg13g2 --gds $gds \
                --cell rfcore_cells --2.5D --mode CC --blackbox true --out-dir $run]
    set tx [expr {([clock milliseconds]-$t0)/1000.0}]
    set found [glob -nocomplain -directory $run */rfcore_cells_k25d_pex_netlist.spice]
    if {$rc || [llength $found] != 1} { glancel::die "kpex failed (exit $rc, log [file join $P kpex.log])" }
    set found [lindex $found 0]

    # the simulation view: kpex's subckt renamed rfcore_cells_kpex, wrapped by port NAME as
    # rfcore_cells_pex (rfcore_cells' ports and order), and a thin rfcore_cells on top of it so
    # that a bench written for rfcore_cells includes this file instead of rfcore.spice
    lassign [subckt_header $found rfcore_cells] - kports ktext
    set sports [layflow::schematic_ports [file join $root cells rfcore rfcore.spice] rfcore_cells]
    set kl [lsort $kports]; set sl [lsort $sports]
    if {$kl ne $sl} {
        glancel::die "kpex ports differ from rfcore_cells' by name: extra {[lmap p $kl {expr {$p in $sl ? [continue] : $p}}]} missing {[lmap p $sl {expr {$p in $kl ? [continue] : $p}}]}"
    }
    set ncm [regexp -all -nocase -line {^X\S*\s+rf\s+gnd\s+cap_cmim\s} $ktext]
    if {$ncm != 1} { glancel::die "kpex netlist: expected one cap_cmim from rf to gnd, found $ncm" }
    # no subckt of the files included beside this one (cells/tar/tar.spice) may be redefined
    set tarsubs [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} [readf [file join $root cells tar tar.spice]]]
    set body [regsub -nocase -line {^(\s*\.subckt\s+)rfcore_cells\M} $ktext {\1rfcore_cells_kpex}]
    set body [regsub -nocase -line {^(\s*\.ends)\s+rfcore_cells\s*$} $body {\1 rfcore_cells_kpex}]
    set t "* rfcore_cells_pex: extracted view of rfcore_cells (cells, stubs, pads, R_T, XCM, wiring;\n"
    append t "* no line strip). klayout-pex 2.5D CC (--blackbox true) of build/layout/rfcore_cells_pex.gds,\n"
    append t "* wrapped by port NAME by tools/layout/flow.tcl; ports as rfcore_cells in cells/rfcore/rfcore.spice.\n"
    append t "* rfcore_cells here is a thin wrapper of rfcore_cells_pex: include this file (with\n"
    append t "* cells/tar/tar.spice) instead of cells/rfcore/rfcore.spice, and add the line ladder (line31).\n\n"
    append t ".subckt rfcore_cells_pex [join $sports]\n"
    # the wrapper's nets carry the port names, so kpex's ports (any order) connect by name
    append t "Xk [join $kports] rfcore_cells_kpex\n.ends rfcore_cells_pex\n\n"
    append t ".subckt rfcore_cells [join $sports]\n"
    append t "Xp [join $sports] rfcore_cells_pex\n.ends rfcore_cells\n\n"
    append t $body\n
    foreach {- n} $tarsubs {
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $n]\\s" $t]} {
            glancel::die "the extracted netlist defines subckt $n, which cells/tar/tar.spice defines too"
        }
    }
    glancel::write_atomic $out $t

    # smoke decks: the schematic and the extracted rfcore_cells (the wrapper a bench uses), off
    # state at typ; per-node capacitance at 60 GHz with every node (rf, n1..n32, nt) driven by
    # its own source (0 V DC, 1 V AC), so node-to-node coupling is not counted
    set sm [file join $P smoke]
    file delete -force $sm; file mkdir $sm
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $sm .spiceinit]
    set nodes [lsearch -all -inline -regexp $sports {^(rf|n[0-9]+|nt)$}]
    set logs {}
    foreach tag {sch pex} {
        set d "* smoke ($tag): rfcore_cells, off state, typ (bench-only ideal sources: node drivers\n"
        append d "* 0 V DC / 1 V AC, trim bus at 0.40 V; bases high-Z)\n"
        append d [corners::spice typ]
        append d ".include [file join $root cells tar tar.spice]\n"
        append d ".include [expr {$tag eq "sch" ? [file join $root cells rfcore rfcore.spice] : $out}]\n"
        foreach nd $nodes { append d "V$nd p$nd 0 dc 0 ac 1\n" }
        append d "Vtr vt 0 dc 0.40\n"
        set conn {}
        foreach p $sports {
            if {$p eq "vtrim"} { lappend conn vt } elseif {$p eq "gnd"} { lappend conn 0 } else { lappend conn p$p }
        }
        append d "X1 [join $conn] rfcore_cells\n"
        append d ".control\nac lin 3 59G 61G\nlet w0 = 2*pi*60e9\n"
        foreach nd $nodes {
            append d "let c = -imag(i(v$nd)\[1\])/w0*1e15\necho \"NODE $nd \$&c\"\n"
        }
        append d ".endc\n.end\n"
        glancel::write_atomic [file join $sm $tag.cir] $d
        set rc [catch {exec sh -c "cd '$sm' && exec ngspice -b $tag.cir > $tag.log 2> $tag.err"} err]
        set log [readf [file join $sm $tag.log]]
        if {$rc || [regexp -line {^\s*(Error|ERROR)\b|[Ee]rror:|no such vector} $log]} {
            glancel::die "smoke deck $tag failed (see $sm/$tag.log)"
        }
        set rows [regexp -all -inline -line {^NODE (\S+) (\S+)$} $log]
        if {[llength $rows] != 3*[llength $nodes]} { glancel::die "smoke deck $tag: expected [llength $nodes] node lines (see $sm/$tag.log)" }
        foreach {- k c} $rows { dict set cap $tag $k $c }
    }
    # the emitter connection's share (kpex, tar_unit alone): the unit's rf net with its via
    # stack and pad, and without them (rf labelled on the emitter's Metal2); the rfcore stub
    # is the per-node kpex total in rfcore_cells minus the unit's
    set st [stub_estimate $P $kpex]
    set kcap [kpex_node_caps $found]
    # R_T's body: kpex puts the rppd body's capacitance on nt, which the kit's rppd model carries
    # too (counted twice in the extracted view); measured as the nt total of a kpex run without
    # the body (R_T reduced to its Metal1 terminals)
    set nob [file join $P rfcore_cells_pex_nort.gds]
    layflow::gds_edit $gds $nob keep:rfcore_rt:8/0
    set run2 [file join $P kpex_nort]
    file delete -force $run2
    set rc [layflow::run $run2.log $kpex extract --pdk ihp-sg13g2 --gds $nob --cell rfcore_cells \
                --2.5D --mode CC --blackbox true --out-dir $run2]
    set f2 [glob -nocomplain -directory $run2 */rfcore_cells_k25d_pex_netlist.spice]
    if {$rc || [llength $f2] != 1} { glancel::die "kpex of $nob failed (log $run2.log)" }
    set k2 [kpex_node_caps [lindex $f2 0]]
    if {[string match "*rppd*" [readf [lindex $f2 0]]]} { glancel::die "kpex of $nob still finds R_T" }
    set rtbody [expr {[dict get $kcap nt] - [dict get $k2 nt]}]

    set rep "# node capacitance at 60 GHz, off state (trim bus 0.40 V, bases high-Z), typ; fF\n"
    append rep "# sch: cells/rfcore/rfcore.spice rfcore_cells; pex: build/pex/rfcore_cells_pex.spice\n"
    append rep "# kpex time [format %.1f $tx] s\n"
    append rep "# kpex: the sum of kpex's capacitors on the node (to substrate, gnd, base, ...)\n"
    append rep [format "%-5s %9s %9s %9s %9s\n" node sch pex added kpex]
    set ksum 0.0; set kn 0; set amin 1e9; set amax -1e9
    foreach k $nodes {
        set cs [dict get $cap sch $k]; set cp [dict get $cap pex $k]
        set kc [expr {[dict exists $kcap $k] ? [dict get $kcap $k] : 0.0}]
        if {[regexp {^n[0-9]+$} $k]} {
            set ksum [expr {$ksum + $kc}]; incr kn
            set amin [expr {min($amin, $cp-$cs)}]; set amax [expr {max($amax, $cp-$cs)}]
        }
        append rep [format "%-5s %9.3f %9.3f %9.3f %9.3f\n" $k $cs $cp [expr {$cp-$cs}] $kc]
    }
    append rep [format "# added wiring capacitance over n1..n%d: %.3f .. %.3f fF (design assumes c_stub_ff = %s fF)\n" \
                    $kn $amin $amax [design::get c_stub_ff]]
    append rep [format "# nt: R_T's rppd body seen by kpex %.3f fF (also inside the kit's rppd model: counted twice)\n" $rtbody]
    lassign $st unit bare
    set stub [expr {$ksum/$kn - $unit}]
    append rep [format "# emitter connection (kpex, fF): kit HBT emitter metal %.3f, via stack Metal2..TopMetal2 + pad %.3f, TopMetal2 stub (mean over nodes) %.3f; stack + stub %.3f\n" \
                    $bare [expr {$unit-$bare}] $stub [expr {$unit-$bare+$stub}]]
    glancel::write_atomic [file join $P report.txt] $rep
    puts -nonewline $rep
    puts "pex: wrote $out (kpex [format %.1f $tx] s)"
}

set cmds [expr {[llength $argv] ? $argv : {layout drc lvs}}]
foreach c $cmds {
    switch -- $c {
        layout  { if {[catch do_layout e]} { glancel::die "layout: $e" } }
        drc     { if {[catch do_drc e]} { glancel::die "drc: $e" } }
        lvs     { if {[catch do_lvs e]} { glancel::die "lvs: $e" } }
        pex     { if {[catch do_pex e]} { glancel::die "pex: $e" } }
        default { glancel::die "usage: flow.tcl ?layout? ?drc? ?lvs? ?pex?" }
    }
}
