#!/usr/bin/env tclsh
# Glancel tuner layout flow (issue 6): the whole tuner laid out and checked.
#
#   tclsh tools/layout/tuner_flow.tcl layout  the three blocks' layout steps (tools/layout/flow.tcl,
#                                             steer_flow.tcl, bias_flow.tcl; -reuse: take their GDS
#                                             in build/ as they are), their bounding boxes and pins read
#                                             from the GDS, cells/tuner/layout.tcl (Magic) ->
#                                             build/tuner/tuner.gds and the extraction variant
#                                             build/tuner/tuner_pex.gds (RF core without the strip);
#                                             bounding box and area -> results
#   tclsh tools/layout/tuner_flow.tcl drc     kit DRC, full deck, --no_density (the block)
#   tclsh tools/layout/tuner_flow.tcl tile    the finished tile: prBoundary, the kit's KLayout filler
#                                             (fill kept out of a band around the line), full deck
#                                             with density -> build/tuner/tuner_tile.gds
#   tclsh tools/layout/tuner_flow.tcl lvs     kit LVS (deep, sizes compared, strict top ports) against
#                                             an LVS netlist written from cells/tuner/tuner.spice and
#                                             the blocks' schematics (the strip joins rf, n1..n32, nt)
#   tclsh tools/layout/tuner_flow.tcl pex     klayout-pex 2.5D CC of the extraction variant ->
#                                             build/tuner/pex/tuner_pex.spice (subckt tuner, the
#                                             schematic's ports; the line from the ladder)
#   tclsh tools/layout/tuner_flow.tcl smoke   benches/tuner_direct.spice at typ on the schematic and on
#                                             the extracted tuner: Gamma at a few (M,P)
#   options: -gds FILE (a copy, for the planted faults: drc/lvs), -out DIR, -results DIR, -reuse
# Results (<results>/layout/<name>.typ.txt, written aside and renamed after a clean run):
#   tuner_layout: tuner_bbox_um2 area_mm2 (spec row 'area')
#   tuner_drc: tuner_drc_errors    tile_drc: tile_drc_errors (with density, filled)
#   tuner_lvs: tuner_lvs_match
source [file join [file dirname [info script]] flowlib.tcl]
source [file join $glancel::root corners corners.tcl]

set root $glancel::root
set B [file join $root build]

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc usage {} { glancel::die "usage: tuner_flow.tcl layout|drc|tile|lvs|pex|smoke ... ?-gds FILE? ?-out DIR? ?-results DIR? ?-reuse?" }

set cmds {}; set gds ""; set out [file join $B tuner]; set resroot [file join $B results]; set reuse 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -gds     { set gds [file normalize [lindex $argv [incr i]]] }
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -results { set resroot [file normalize [lindex $argv [incr i]]] }
        -reuse   { set reuse 1 }
        layout - drc - tile - lvs - pex - smoke { lappend cmds $a }
        default usage
    }
}
if {![llength $cmds]} usage
if {$gds eq ""} { set gds [file join $out tuner.gds] }
set R [file join $resroot layout]

proc result {name lines} {
    global R
    set t "# written by tools/layout/tuner_flow.tcl [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]\n"
    foreach {k v c} $lines {
        if {$c ne ""} { append t "# $c\n" }
        append t "$k = $v\n"
    }
    glancel::write_atomic [file join $R $name.typ.txt] $t
    puts "result $name: [string map {\n { }} [regsub -all -line {^#.*\n} $t {}]]"
}
proc clear_result {name} { global R; file delete -force [file join $R $name.typ.txt] }
proc need_gds {} { global gds; if {![file exists $gds]} { glancel::die "missing $gds: run the layout step first" } }
proc secs {t0} { format %.1f [expr {([clock milliseconds]-$t0)/1000.0}] }

# The blocks: GDS, top cell (the extraction variant of the RF core for tuner_pex.gds)
proc block_gds {} {
    global B
    return [dict create \
        rfcore     [list [file join $B layout rfcore_cells.gds] rfcore_cells] \
        rfcore_pex [list [file join $B layout rfcore_cells_pex.gds] rfcore_cells] \
        steer      [list [file join $B steer steer.gds] steer] \
        bias       [list [file join $B layout bias.gds] bias]]
}

# Bounding box and pins of a block, from its GDS: {gds G cell C bbox {..} pins {name {...}}}
proc block_info {g cell} {
    set b [layflow::bbox $g $cell]
    set pins [dict create]
    foreach l [split [exec [layflow::kpy] [file join $layflow::here gds_tool.py] pins $g $cell] \n] {
        if {![regexp {^pin (\S+) (.*)$} $l -> n rest]} continue
        # the first label of a name wins (a block labels each port once)
        if {![dict exists $pins $n]} { dict set pins $n $rest }
    }
    return [dict create gds $g cell $cell bbox [lrange $b 0 3] pins $pins]
}

# ---------------------------------------------------------------------------- layout
proc do_layout {} {
    global root out reuse gds
    clear_result tuner_layout
    set t0 [clock milliseconds]
    if {!$reuse} {
        foreach f {flow.tcl steer_flow.tcl bias_flow.tcl} {
            set t1 [clock milliseconds]
            set rc [layflow::run [file join $out block_[file rootname $f].log] [info nameofexecutable] \
                        [file join $root tools layout $f] layout]
            if {$rc} { error "$f layout failed (log [file join $out block_[file rootname $f].log])" }
            puts "layout: $f layout [secs $t1] s"
        }
    }
    set bg [block_gds]
    dict for {k v} $bg { if {![file exists [lindex $v 0]]} { error "missing [lindex $v 0] (block $k): run without -reuse" } }
    file mkdir $out
    foreach variant {full pex} {
        set blocks [dict create]
        foreach k {rfcore steer bias} {
            set kk [expr {$k eq "rfcore" && $variant eq "pex" ? "rfcore_pex" : $k}]
            dict set blocks $k [block_info {*}[dict get $bg $kk]]
        }
        set g [file join $out [expr {$variant eq "full" ? "tuner.gds" : "tuner_pex.gds"}]]
        layflow::magic [file join $root cells tuner layout.tcl] \
            [list glancel_blocks $blocks glancel_outdir $out glancel_variant $variant] \
            $g [file join $out magic_tuner_$variant.log]
        if {$variant eq "full"} { set fb $blocks }
    }
    lassign [layflow::bbox $gds tuner] x1 y1 x2 y2 a
    set parts {}
    foreach k {rfcore steer bias} {
        lassign [dict get $fb $k bbox] bx1 by1 bx2 by2
        lappend parts [format "%s %.1f x %.1f" $k [expr {$bx2-$bx1}] [expr {$by2-$by1}]]
    }
    result tuner_layout [list \
        tuner_bbox_um2 $a "tuner bbox (um) $x1 $y1 $x2 $y2: [format %.1f [expr {$x2-$x1}]] x [format %.1f [expr {$y2-$y1}]] um; blocks: [join $parts {, }]" \
        area_mm2 [format %.5f [expr {$a*1e-6}]] "bounding box of the whole tuner, line included"]
    puts "layout: [secs $t0] s"
}

# KLayout 0.30 sometimes dies in the kit's multithreaded decks under load: a run that did not
# finish cleanly is repeated once (as tools/layout/steer_flow.tcl does).
proc retry_crash {what script} {
    for {set k 0} {1} {incr k} {
        if {![catch {uplevel 1 $script} r]} { return $r }
        if {$k >= 1 || ![string match "*did not run cleanly*" $r]} { error $r }
        puts "$what: the KLayout run did not finish cleanly ($r); repeating it once"
    }
}
proc cats {c} { join [lmap {k v} $c {string cat $k:$v}] {, } }

# ---------------------------------------------------------------------------- DRC
proc do_drc {} {
    global gds out
    clear_result tuner_drc
    need_gds
    set t0 [clock milliseconds]
    lassign [retry_crash drc { layflow::drc $gds tuner [file join $out drc] --density_thr=2 }] n c
    result tuner_drc [list tuner_drc_errors $n "kit DRC, full deck, --no_density: $n ([cats $c])"]
    puts "drc: [secs $t0] s"
}

# ---------------------------------------------------------------------------- LVS
# The LVS netlist: cells/tuner/tuner.spice's top with the RF core's instance (subckt rfcore =
# rfcore_cells + the line ladder) replaced by rfcore_cells with every line node on rf (in the
# layout the strip joins them), then tools/layout/bias_lvs_netlist.tcl over the blocks'
# schematics (kit MOS/HBT/R/C rewritten, subcircuits kept: hierarchical LVS).
proc lvs_netlist {dst} {
    global root
    set tun [file join $root cells tuner tuner.spice]
    set rf [file join $root cells rfcore rfcore.spice]
    set rports [layflow::schematic_ports $rf rfcore]
    set cports [layflow::schematic_ports $rf rfcore_cells]
    # rfcore's XC line: rfcore_cells' connections in terms of rfcore's ports / line nodes
    regsub -all {\n\+} [readf $rf] " " rt
    if {![regexp -line {^\s*XC\s+(.*)\s+rfcore_cells\s*$} $rt -> xc]} { error "$rf: no XC rfcore_cells line in subckt rfcore" }
    set xc [regexp -all -inline {\S+} $xc]
    if {[llength $xc] != [llength $cports]} { error "$rf: XC has [llength $xc] nodes, rfcore_cells [llength $cports] ports" }
    regsub -all {\n\+} [readf $tun] " " tt
    set o "* tuner top for LVS, written by tools/layout/tuner_flow.tcl from [file tail $tun]\n"
    set found 0
    foreach l [split $tt \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] && [lindex $w end] eq "rfcore" && [string match -nocase x* [lindex $w 0]]} {
            set act [lrange $w 1 end-1]
            if {[llength $act] != [llength $rports]} { error "$tun: [lindex $w 0] has [llength $act] nodes, rfcore [llength $rports] ports" }
            set map [dict create]
            foreach p $rports a $act { dict set map $p $a }
            set rfnet [dict get $map rf]
            set conn {}
            foreach n $xc {
                if {[dict exists $map $n]} { lappend conn [dict get $map $n] } elseif {[regexp {^n([0-9]+|t)$} $n]} { lappend conn $rfnet } else { error "$rf: XC node $n is neither a port of rfcore nor a line node" }
            }
            set conn0 $conn
            append o "[lindex $w 0] @XR@ rfcore_cells\n"
            incr found
        } else { append o "$l\n" }
    }
    if {$found != 1} { error "$tun: expected one rfcore instance, found $found" }
    # rfcore_cells with its line nodes joined into rf (ports kept once, first position)
    set in 0; set body {}
    foreach l [split $rt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+rfcore_cells\s} $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} break
        if {$in} { lappend body $l }
    }
    set jp {}
    foreach p $cports { set q [expr {[regexp {^n([0-9]+|t)$} $p] ? "rf" : $p}]; if {$q ni $jp} { lappend jp $q } }
    append o "\n* rfcore_cells as laid out: the strip joins rf, n1..n32 and nt\n.subckt rfcore_cells [join $jp]\n"
    foreach l $body { append o "[regsub -all {(^|\s)n([0-9]+|t)(?=\s|$)} $l {\1rf}]\n" }
    append o ".ends rfcore_cells\n"
    # the instance in the top: by the joined ports
    set cmap [dict create]
    foreach p $cports n $conn0 { dict set cmap $p $n }
    set o [string map [list "@XR@" [join [lmap p $jp {dict get $cmap $p}]]] $o]
    set shim [file rootname $dst].top.spice
    glancel::write_atomic $shim $o
    exec [info nameofexecutable] [file join $root tools layout bias_lvs_netlist.tcl] -o $dst -top tuner \
        [file join $root cells tar tar.spice] [file join $root cells steer steer.spice] \
        [file join $root cells bias bias.spice] $shim
}

proc do_lvs {} {
    global gds out
    clear_result tuner_lvs
    need_gds
    set t0 [clock milliseconds]
    set net [file join $out tuner.lvs.cir]
    lvs_netlist $net
    lassign [retry_crash lvs { layflow::lvs $gds tuner $net [file join $out lvs] }] ok why
    result tuner_lvs [list tuner_lvs_match $ok "kit LVS (deep, sizes compared, strict top ports) vs cells/tuner/tuner.spice: [expr {$ok ? {match} : $why}]"]
    puts "lvs: [secs $t0] s"
}

foreach c $cmds {
    if {[catch {do_$c} e]} { glancel::die "$c: $e" }
}
