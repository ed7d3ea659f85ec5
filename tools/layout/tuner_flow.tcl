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
#   options: -gds FILE (a copy, for the planted faults: drc/lvs), -out DIR, -results DIR, -reuse,
#            -block NAME=GDS (layout: take block NAME - steer, bias, rfcore, rfcore_pex - from GDS,
#            e.g. a compacted block from another branch; implies -reuse)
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
set blockover [dict create]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -gds     { set gds [file normalize [lindex $argv [incr i]]] }
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -results { set resroot [file normalize [lindex $argv [incr i]]] }
        -reuse   { set reuse 1 }
        -block   { lassign [split [lindex $argv [incr i]] =] bk bg; dict set blockover $bk [file normalize $bg]; set reuse 1 }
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
    global B blockover
    return [dict merge [dict create \
        rfcore     [list [file join $B layout rfcore_cells.gds] rfcore_cells] \
        rfcore_pex [list [file join $B layout rfcore_cells_pex.gds] rfcore_cells] \
        steer      [list [file join $B steer steer.gds] steer] \
        bias       [list [file join $B layout bias.gds] bias]] \
        [dict map {k v} $blockover { list $v [expr {$k in {rfcore rfcore_pex} ? "rfcore_cells" : $k}] }]]
}

# Bounding box and pins of a block, from its GDS: {gds G cell C bbox {..} pins {name {...}}}
proc block_info {g cell} {
    set b [layflow::bbox $g $cell]
    set pins [dict create]
    foreach l [split [exec [layflow::kpy] [file join $layflow::here gds_tool.py] pins $g $cell] \n] {
        if {![regexp {^pin (\S+) (.*)$} $l -> n rest]} continue
        # the first label of a name is NAME, further ones NAME#2, NAME#3 ..
        set k 1; set key $n
        while {[dict exists $pins $key]} { incr k; set key "$n#$k" }
        dict set pins $key $rest
    }
    # the block's lower outline (lowest shape per 0.5 um of x): where a block below may reach up
    set prof {}
    # (only the blocks above the bias: the column and the RF core)
    if {$cell ne "bias"} {
    foreach l [split [exec [layflow::kpy] [file join $layflow::here gds_tool.py] profile $g $cell 0.5] \n] {
        if {[regexp {^seg (\S+) (\S+) (\S+)$} $l -> x1 x2 y]} { lappend prof [list $x1 $x2 $y] }
    }
    }
    return [dict create gds $g cell $cell bbox [lrange $b 0 3] pins $pins profile $prof]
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


# ---------------------------------------------------------------------------- the finished tile
# prBoundary (189/0) = the bounding box; the kit's KLayout filler (filler.py: Activ/GatPoly,
# Metal1..5, TopMetal1/2) fills only inside an EdgeSeal (39/0) ring, so a ring is added around the
# box for the fill run and removed after it. The line's band (the strip's box grown by keep_um
# on every side) carries the kit's no-fill marks (<layer>/23) on every fill layer: no fill under
# or beside the line. Then the full deck with density.
set keep_um 10.0
set fill_dist 0.6  ;# Metal1..Metal5 fill distance of the pre-fill (kit filler default 1.5/2.0; rule MxFil.b 0.42)
proc line_box {} {
    # the strip: the TopMetal2 shape under the RF core's rf label, in the tuner's frame (the RF
    # core sits at the tuner's origin: cells/tuner/layout.tcl)
    global B
    set g [file join $B layout rfcore_cells.gds]
    foreach l [split [exec [layflow::kpy] [file join $layflow::here gds_tool.py] pins $g rfcore_cells] \n] {
        if {[regexp {^pin rf 134 \S+ \S+ (\S+) (\S+) (\S+) (\S+)} $l -> x1 y1 x2 y2]} { return [list $x1 $y1 $x2 $y2] }
    }
    error "no TopMetal2 rf pin in $g"
}
proc do_tile {} {
    global gds out keep_um fill_dist
    clear_result tile_drc
    need_gds
    glancel::need_tool klayout
    set kit [layflow::kit]
    set t0 [clock milliseconds]
    lassign [layflow::bbox $gds tuner] x1 y1 x2 y2
    lassign [line_box] lx1 ly1 lx2 ly2
    set band [list [expr {$lx1-$keep_um}] [expr {$ly1-$keep_um}] [expr {$lx2+$keep_um}] [expr {$ly2+$keep_um}]]
    set ops [list add:tuner:189/0:$x1,$y1,$x2,$y2]
    foreach r [list [list [expr {$x1-1}] [expr {$y1-1}] [expr {$x2+1}] $y1] [list [expr {$x1-1}] $y2 [expr {$x2+1}] [expr {$y2+1}]] \
                   [list [expr {$x1-1}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2+1}] $y2]] {
        lappend ops add:tuner:39/0:[join $r ,]
    }
    set nofill {1 5 8 10 30 50 67 126 134}
    foreach l $nofill {
        if {$l != 5} { lappend ops add:tuner:$l/23:[join $band ,]; continue }
        # GatPoly:nofill may not be larger than 400 x 400 um (rule GFil.i): pieces of at most
        # 390 um with 2 um gaps (narrower than a GatPoly fill shape, 5 um)
        lassign $band bx1 by1 bx2 by2
        set np [expr {int(ceil(($bx2-$bx1+2.0)/392.0))}]
        set pl [expr {($bx2-$bx1 - 2.0*($np-1))/$np}]
        for {set i 0} {$i < $np} {incr i} {
            set a [expr {$bx1 + $i*($pl+2.0)}]
            lappend ops add:tuner:5/23:$a,$by1,[expr {$a+$pl}],$by2
        }
    }
    # Activ, GatPoly, Metal1..Metal5 and TopMetal1 first filled denser than the kit filler does
    # (gds_tool.py fill: the free area itself, cut into pieces of the rules' widths, instead of a
    # grid of squares): in the compact tile the line's no-fill band is a quarter of the area and
    # the rest must reach the global minima (AFil.g 35 %, GFil.g 15 %, M1.j..M5.j 35 %, TM1.c
    # 25 %); the kit filler then fills what is left on the metals (its Activ/GatPoly fill is off:
    # its GatPoly pattern would cross the Activ fill without end caps)
    foreach l {8 10 30 50 67} { lappend ops fill:tuner:$l:$fill_dist:$x1,$y1,$x2,$y2 }
    lappend ops fill:tuner:1:0.42:$x1,$y1,$x2,$y2 fill:tuner:5:0:$x1,$y1,$x2,$y2 fill:tuner:126:3.0:$x1,$y1,$x2,$y2
    set in [file join $out tile_in.gds]
    set filled [file join $out tile_filled.gds]
    set tile [file join $out tuner_tile.gds]
    file delete -force $filled $tile
    layflow::gds_edit $gds $in {*}$ops
    set t1 [clock milliseconds]
    set rc [layflow::run [file join $out fill.log] klayout -n sg13g2 -zz \
                -r [file join $kit libs.tech klayout tech scripts filler.py] -rd output_file=$filled -rd no_activ $in]
    if {$rc || ![file exists $filled]} { error "the kit's filler failed (exit $rc, log [file join $out fill.log])" }
    set tfill [secs $t1]
    layflow::gds_edit $filled $tile clear:tuner:39/0
    # fill inside the band: none may be there
    set inband 0; set nfill 0
    foreach l $nofill {
        lassign [exec [layflow::kpy] [file join $layflow::here gds_tool.py] count $tile tuner $l/22 [join $band ,]] - n a
        incr inband $n
        lassign [exec [layflow::kpy] [file join $layflow::here gds_tool.py] count $tile tuner $l/22 $x1,$y1,$x2,$y2] - n a
        incr nfill $n
    }
    if {$nfill == 0} { error "the filler placed no fill (log [file join $out fill.log])" }
    if {$inband} { error "$inband fill shapes inside the line's keep-out band" }
    set t2 [clock milliseconds]
    lassign [retry_crash tile { layflow::drc_density $tile tuner [file join $out drc_tile] --density_thr=2 }] n c
    result tile_drc [list tile_drc_errors $n "kit DRC, full deck WITH density, on the filled tile ([file tail $tile]: $nfill fill shapes, none within $keep_um um of the line, fill [format %s $tfill] s): $n ([cats $c])"]
    puts "tile: [secs $t0] s (fill $tfill s, DRC [secs $t2] s)"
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
    exec [info nameofexecutable] [file join $root tools layout bias_lvs_netlist.tcl] -o $dst -top tuner -clone tar_unit:bias_tar_unit:bias* \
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


# ---------------------------------------------------------------------------- extraction
# The extracted view, as the RF core's (README, cells/rfcore/notes.md): klayout-pex 2.5D CC of
# the extraction variant (build/tuner/tuner_pex.gds: the RF core without the strip, TopMetal2
# landing pads n1..n32, nt as top-level pins), MIM black-boxed (cap_cmim stays a kit device),
# plus the line ladder written with zero wiring estimates (tools/gen_line.tcl -stub_ff 0
# -stub_rf_ff 0 -stub_nt_ff 0): the ladder carries the strip alone, the extraction everything
# else. kpex flattens and orders its ports as it likes: the wrapper 'tuner' (the schematic's
# ports) connects them by name. As in the blocks' views: postsim=1 on every kit poly resistor
# (kpex writes the body capacitance the model would add again), selft=0 on the bias core's Nx=1
# HBTs (as in cells/bias/bias.spice).
proc do_pex {} {
    global out root B
    set pg [file join $out tuner_pex.gds]
    if {![file exists $pg]} { glancel::die "missing $pg: run the layout step first" }
    set kpex [file join $B pex-venv bin kpex]
    if {![file executable $kpex]} { glancel::die "missing $kpex: run 'make pex-venv' first" }
    layflow::kit
    set P [file join $out pex]
    set pexf [file join $P tuner_pex.spice]
    file delete -force $pexf
    file mkdir $P
    set run [file join $P kpex]
    file delete -force $run
    set t0 [clock milliseconds]
    set rc [layflow::run [file join $P kpex.log] $kpex extract --pdk ihp-sg13g2 --gds $pg \
                --cell tuner --2.5D --mode CC --blackbox true --out-dir $run]
    set tx [secs $t0]
    set found [glob -nocomplain -directory $run */tuner_k25d_pex_netlist.spice]
    if {$rc || [llength $found] != 1} { glancel::die "kpex failed (exit $rc, log [file join $P kpex.log])" }
    set text [readf [lindex $found 0]]
    regsub -all {\n\+} $text " " flat
    if {![regexp -line {^\.SUBCKT\s+tuner\s+(.*)$} $flat -> kp]} { glancel::die "kpex netlist: no .SUBCKT tuner" }
    set kports [regexp -all -inline {\S+} $kp]
    set sports [layflow::schematic_ports [file join $root cells tuner tuner.spice] tuner]
    set lnodes {}
    for {set k 1} {$k <= 32} {incr k} { lappend lnodes n$k }
    lappend lnodes nt
    foreach p [concat $sports $lnodes] {
        if {$p ni $kports} { glancel::die "kpex netlist: port $p missing (kpex ports {$kports})" }
    }
    set body {}; set cnt [dict create]
    foreach l [split $flat \n] {
        if {[regexp {^\.SUBCKT|^\.ENDS|^\*|^\s*$|^\.end} $l]} continue
        set w [regexp -all -inline {\S+} $l]
        set model ""
        foreach t [lrange $w 1 end] { if {[string first = $t] < 0} { set model $t } }
        if {$model in {rppd rhigh rsil}} { lappend w postsim=1 }
        if {$model eq "npn13G2" && [lsearch -exact $w Nx=1] >= 0} { lappend w selft=0 }
        if {[string match C* [lindex $w 0]]} { set model C }
        dict incr cnt $model
        lappend body [join $w]
    }
    foreach {m want} {npn13G2 1 cap_cmim 1 sg13_hv_nmos 100 sg13_hv_pmos 100 rhigh 33 rppd 1} {
        if {![dict exists $cnt $m] || [dict get $cnt $m] < $want} { glancel::die "kpex netlist: [expr {[dict exists $cnt $m] ? [dict get $cnt $m] : 0}] $m devices" }
    }
    # the ladder: the strip alone
    set lad [file join $P line_pex.spice]
    exec [info nameofexecutable] [file join $root tools gen_line.tcl] -stub_ff 0 -stub_rf_ff 0 -stub_nt_ff 0 \
        -name tuner_line -o $lad
    set conn [lmap p $kports { expr {$p in $sports || $p in $lnodes ? $p : "nc_[regsub -all {[^A-Za-z0-9_]} $p {}]"} }]
    set t "* tuner, extracted view: klayout-pex 2.5D CC (--blackbox true) of build/tuner/tuner_pex.gds (the RF\n"
    append t "* core without the strip) + the line ladder (tools/gen_line.tcl, zero wiring estimates: the strip\n"
    append t "* alone), wrapped by port name by tools/layout/tuner_flow.tcl; ports as subckt tuner of\n"
    append t "* cells/tuner/tuner.spice. postsim=1 on the poly resistors, selft=0 on the Nx=1 HBTs. kpex $tx s.\n"
    append t "* devices: [join [lmap {k v} $cnt {string cat $k=$v}] {, }]\n\n"
    append t ".subckt tuner [join $sports]\n"
    append t "Xk [join $conn] tuner_kpex\n"
    append t "XL rf [join $lnodes] gnd tuner_line\n"
    append t ".ends tuner\n\n"
    regsub -all {\n\+} [readf $lad] " " ladt
    append t [join [lmap l [split $ladt \n] { expr {[string match {.include*} $l] ? [continue] : $l} }] \n]\n
    append t ".subckt tuner_kpex [join $kports]\n[join $body \n]\n.ends tuner_kpex\n"
    glancel::write_atomic $pexf $t
    puts "pex: wrote $pexf (kpex $tx s; [join [lmap {k v} $cnt {string cat $k=$v}] {, }])"
}


# ---------------------------------------------------------------------------- smoke
# benches/tuner_direct.spice at typ on the schematic and on the extracted tuner, one smoke point
# per deck as the bench's point parameters (npair=1 vm1 vp1), decks written as
# tools/run_bench.tcl writes them (corner sections, the dut includes, the kit's .spiceinit) under
# build/tuner/smoke/<view>_<M>_<P>; Gamma at the RF pin compared point by point at every frequency
# (report build/tuner/smoke/report.txt). A point that does not converge in a view is reported and
# left out; the step fails with fewer than two compared points. A smoke run: the use-case benches
# on the extracted tuner are issue 6's sign-off, not this step.
set smoke_m {96 64 160 0}
set smoke_p {8 20 24 0}
proc do_smoke {} {
    global out root B smoke_m smoke_p
    set pexf [file join $out pex tuner_pex.spice]
    if {![file exists $pexf]} { glancel::die "missing $pexf: run the pex step first" }
    set kit [layflow::kit]
    glancel::need_tool ngspice
    set S [file join $out smoke]
    set line [file join $B gen line31.spice]
    exec [info nameofexecutable] [file join $root tools gen_line.tcl] -o $line
    set btext [readf [file join $root benches tuner_direct.spice]]
    if {![regexp -line {^\* dut:\s*(.+)$} $btext -> d]} { glancel::die "tuner_direct: no dut line" }
    set at [string first "\n.control\n" $btext]
    if {$at < 0} { glancel::die "tuner_direct: no .control line" }
    file delete -force $S
    # one deck per point and view, the point's code also as the bench's start parameters (its first
    # operating point is then already at the point); the two views of a point run at once
    set tm [dict create sch 0.0 pex 0.0]; set g [dict create]
    foreach m $smoke_m p $smoke_p {
        set t $btext
        # the point as the bench's parameters (one (M,P) pair: npair, vm1, vp1), after its own
        # defaults (ngspice keeps the last)
        if {![regexp -line {^\.param npair=} $t]} { glancel::die "tuner_direct: no .param npair line (the bench's point parameters)" }
        set at [string first "\n.control\n" $t]
        # rshunt: the solver's 1 TOhm shunt on every node (1 pA/V; the bias benches use it too): the
        # extracted tuner's operating point at high current does not converge without it
        set t "[string range $t 0 $at]* smoke point (tools/layout/tuner_flow.tcl)\n.param mcode=$m pcode=$p npair=1 vm1=$m vp1=$p\n.option rshunt=1e12\n[string range $t [expr {$at+1}] end]"
        set pids {}
        foreach v {sch pex} {
            set run [file join $S ${v}_${m}_$p]
            file mkdir $run
            file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $run .spiceinit]
            set duts [expr {$v eq "sch" ? [lmap f $d {file join $root $f}] : [list [file join $root cells tar tar.spice] $pexf]}]
            glancel::write_atomic [file join $run corner.inc] [corners::spice typ]
            glancel::write_atomic [file join $run dut.inc] [join [lmap f $duts {string cat ".include " [file normalize $f]}] \n]\n
            glancel::write_atomic [file join $run bench.cir] $t
            lappend pids $v [exec sh -c "cd '$run' && exec ngspice -b bench.cir > ngspice.log 2> ngspice.err" &] [clock milliseconds]
        }
        foreach {v pid t0} $pids {
            while {![catch {exec kill -0 $pid}]} { after 1000 }
            dict set tm $v [expr {[dict get $tm $v] + ([clock milliseconds]-$t0)/1000.0}]
            foreach l [split [readf [file join $S ${v}_${m}_$p ngspice.log]] \n] {
                if {[regexp {^DATA tuner (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $l -> mm pp f re im idd]} {
                    dict set g $v [list $mm $pp [format %.0f $f]] [list $re $im $idd]
                }
            }
        }
    }
    set rep "# tuner_direct at typ: Gamma at the RF pin, schematic vs extracted (ngspice: sch [format %.0f [dict get $tm sch]] s, pex [format %.0f [dict get $tm pex]] s)\n"
    append rep [format "# %4s %3s %5s %8s %8s %8s %8s %9s %9s %9s\n" M P f_GHz mag_sch ph_sch mag_pex ph_pex "|dGamma|" Idd_sch_uA Idd_pex_uA]
    set worst 0.0; set npts 0
    foreach m $smoke_m p $smoke_p {
        set any 0
        foreach f {57 58 59 60 61 62 63 64} {
            set k [list $m $p $f]
            if {![dict exists $g sch $k] || ![dict exists $g pex $k]} continue
            set any 1
            lassign [dict get $g sch $k] a b i1; lassign [dict get $g pex $k] c e i2
            set d2 [expr {hypot($a-$c, $b-$e)}]
            set worst [expr {max($worst, $d2)}]
            append rep [format "  %4s %3s %5s %8.4f %8.2f %8.4f %8.2f %9.4f %9.1f %9.1f\n" $m $p $f \
                [expr {hypot($a,$b)}] [expr {atan2($b,$a)*180/acos(-1)}] [expr {hypot($c,$e)}] [expr {atan2($e,$c)*180/acos(-1)}] $d2 $i1 $i2]
        }
        if {$any} { incr npts } else {
            append rep "# (M,P) = ($m,$p): no result in [expr {[dict exists $g sch] ? {} : {sch }}]one view or both (operating point did not converge; see $S/*_${m}_$p/ngspice.log)\n"
        }
    }
    append rep "# $npts points compared; worst |Gamma_pex - Gamma_sch| = [format %.4f $worst]\n"
    glancel::write_atomic [file join $S report.txt] $rep
    puts $rep
    if {$npts < 2} { glancel::die "smoke: only $npts (M,P) points ran on both views" }
}

foreach c $cmds {
    if {[catch {do_$c} e]} { glancel::die "$c: $e" }
}
