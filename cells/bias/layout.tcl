# Glancel bias core layout (issue 4): Magic Tcl script, a long low strip for the band under the
# steering column.
#
# Draws cell `bias` from the schematic cells/bias/bias.spice (subckt bias, flattened here, the
# replica TARs' subckt tar_unit of cells/tar/tar.spice included): every device of the netlist is
# drawn, so edits to the schematic flow through (a device of an unknown model is an error).
# Devices: MOS painted here as finger stacks (sg13_hv: Magic's hvpfet/hvnfet, diffusion
# contacts, a gate strip with poly contacts; the source/drain pitch rounded up to the 0.5 um
# routing grid), without rings, in shared wells with tap strips; npn13G2, rppd, rhigh and cmim
# are the kit's KLayout PCells, generated at build time into the PCell GDS
# (tools/layout/bias_flow.tcl) and read read-only; their terminal geometry comes from
# tools/layout/bias_geom.py. The replica TARs are drawn flat (their HBT and two rhigh); LVS
# compares them through a private copy of tar_unit (bias_lvs_netlist.tcl -clone).
#
# Floor plan (y from the bottom edge, um; one routing grid of 0.5 um over everything):
#   P2  0.0 ..  3.0  PMOS of finger width <= 2 (gate strip at the bottom, y 0.5)
#       3.0 ..  3.9  vdd rail (Metal1) over an n-tap strip; one n-well from y 0 to 9.9
#   P1  3.9 ..  9.9  PMOS up to 5 um fingers, the magnitude DAC's sources in their matching order
#                    S7 S5 S3 S1 [b4 .. b0] S2 S4 S6 (gate strip at the top, y 9.5)
#   N0  9.9 .. 17.4  NMOS (gate strip at the bottom, y 10.5), the HBTs (Q1 amid the Q2s with R1
#                    beside them; each target's replica diode beside its servo's replica TAR),
#                    the other resistors in lanes of a block
#      17.4 .. 18.3  gnd rail (Metal1) over a p-tap strip (the top edge)
#   Both rails carry a TopMetal2 strap (via stacks about every 12 um); the MIM capacitors sit over
#   the rows (Metal5/TopMetal1; the vdd stacks keep clear of them).
# Supply stripes of a device run on Metal1 into their rail; every other terminal (source/drain
# stripe, gate bar, HBT and resistor pin, capacitor plate, cell pin) is routed on Metal2..Metal5
# by tools/layout/grid_route.py (A*, negotiated congestion; Metal5 not under the capacitors).
# Placement: rows filled to the width limit, items ordered by their nets (weighted barycentre
# rounds), the outputs pulled to the right end (isel, itt, vtrim), en to the left, then spread
# over the width. Pins: isel, vtrim, itt on the top edge (Metal4) near the right end, with a gnd
# stack on the rail beside them (Metal4, for the RF core's gnd); en (Metal3) and vdd (the rail's
# end, Metal1) on the left edge, gnd there too (a Metal1 strap from the rail down to y 10-11:
# the tuner reaches the bias' left edge only below the column's predecoder); a0..a7, c0..c5,
# t0..t3 on the bottom edge (Metal4), each where the router brought its net down.
#
# Variables (set before sourcing): glancel_pcells (PCell GDS), glancel_outdir (where bias.gds,
# the geometry and routing files and bias_pins.txt go), glancel_noquit, glancel_kpy (the kit's
# python: geometry reader and router), glancel_root (the repository), glancel_bias_width (width
# limit, um; default 598). BLAY_DEBUG=1 in the environment writes the placement
# (bias_place.txt) and prints the routing layers' use.

namespace eval bl {
    variable G 0.5               ;# routing grid
    # rows (see the header)
    variable Y {
        p2_gate 0.5  p2_diff 0.72  p2_top 2.82
        vdd_rail {3.0 3.9}  ntap {3.3 3.6}
        p1_gate 9.5  p1_diff 9.28  p1_bot 4.1
        nwell_top 9.9
        n0_gate 10.5  n0_diff 10.72  n0_top 17.2
        gnd_rail {17.4 18.3}  ptap {17.9 18.2}
        top 18.3
        hbt_oy 13.75
        lanes {10.5 12.0 13.5 15.0 16.5}
        cap_cy 9.0
        n0_mid 14.0
    }
    variable wmax 598.0
    variable gnd gnd
    variable vdd vdd
    variable devs {}
    variable items {}            ;# placed items (dicts)
    variable rects {}            ;# {layer x1 y1 x2 y2}
    variable cells {}            ;# {cell orient x y}
    variable terms               ;# terms(net) {{kind nodes} ...}
    variable nodesres {}         ;# reserved nodes {l ix iy net}
    variable obst {}             ;# {l x1 y1 x2 y2 ?net?}
    variable pins {}             ;# {net layer x1 y1 x2 y2 side}
    variable netlabels {xc.xtm.dq dq_m xc.xtt.dq dq_t xc.dm dm_m pg pg_dac}
}

proc bl::q {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }
proc bl::r {layer x1 y1 x2 y2} {
    variable rects
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    lappend rects [list $layer $x1 $y1 $x2 $y2]
}
proc bl::y {k} { variable Y; dict get $Y $k }
proc bl::gridup {v} { variable G; expr {ceil($v/$G - 1e-6)*$G} }
proc bl::griddn {v} { variable G; expr {floor($v/$G + 1e-6)*$G} }

# ---------------------------------------------------------------- netlist
proc bl::parse {files} {
    set subs [dict create]
    foreach file $files {
        set fh [open $file]; set text [read $fh]; close $fh
        regsub -all {\n\+} $text " " text
        set cur ""
        foreach l [split $text \n] {
            set l [string trim $l]
            if {$l eq "" || [string index $l 0] eq "*"} continue
            set w [regexp -all -inline {\S+} $l]
            set k [string tolower [lindex $w 0]]
            if {$k eq ".subckt"} { set cur [lindex $w 1]; dict set subs $cur ports [lrange $w 2 end]; dict set subs $cur body {}; continue }
            if {$k eq ".ends"} { set cur ""; continue }
            if {$cur ne ""} { dict with subs $cur { lappend body $w } }
        }
    }
    return $subs
}
proc bl::flatten {subs cell prefix map} {
    variable devs
    foreach w [dict get $subs $cell body] {
        set name [lindex $w 0]; set nodes {}; set params [dict create]
        foreach t [lrange $w 1 end] {
            if {[string first = $t] > 0} { lassign [split $t =] k v; dict set params [string tolower $k] $v } else { lappend nodes $t }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set nets [lmap n $nodes { expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"} }]
        set iname "$prefix[string tolower $name]"
        if {[dict exists $subs $model]} {
            set m [dict create]
            foreach p [dict get $subs $model ports] n $nets { dict set m $p $n }
            flatten $subs $model "$iname." $m
        } else {
            lappend devs [list $iname $model $params $nets]
        }
    }
}
proc bl::um {v} {
    if {[regexp {^([0-9.eE+-]+)u$} $v -> x]} { return $x }
    if {[regexp {^[0-9.eE+-]+$} $v]} { return [expr {$v*1e6}] }
    error "unknown size '$v'"
}
proc bl::fmt {v} { string map {. p} [format %g $v] }

# ---------------------------------------------------------------- items
# item dict keys: kind name row w (box width) nets ...; placed: x (box left)
proc bl::mos_item {d} {
    variable G
    lassign $d name model params nets
    set w [um [dict get $params w]]; set l [um [dict get $params l]]
    set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set wf [expr {$w/$ng}]
    set p [expr {ceil(($l+0.38)/$G - 1e-6)*$G}]
    set type [expr {$model eq "sg13_hv_pmos" ? "p" : "n"}]
    lassign $nets nd ngt ns nb
    if {$type eq "p" && $nb ne "vdd"} { error "$name: pmos body $nb (only vdd: one n-well)" }
    if {$type eq "n" && $nb ne "gnd"} { error "$name: nmos body $nb (only gnd)" }
    if {$type eq "p" && $wf > 5.0 + 1e-9} { error "$name: finger width $wf > 5 um (row P1)" }
    if {$type eq "n" && $wf > 6.0 + 1e-9} { error "$name: finger width $wf > 6 um (row N0)" }
    if {$l < 0.4 - 1e-9 || $wf < 0.3 - 1e-9} { error "$name: W/L $wf/$l too small for the drawn stack" }
    # PMOS of finger width <= 2 go to P2 (the magnitude DAC's sources stay in P1, in their group)
    set unit [regexp {^xc\.xdm\.x[bs][0-9]+\.xu$} $name]
    set row [expr {$type eq "n" ? "N0" : ($wf <= 2.0 + 1e-9 && !$unit ? "P2" : "P1")}]
    return [dict create kind mos name $name model $model type $type wf $wf l $l ng $ng p $p \
                nets [list $nd $ngt $ns] row $row w [expr {$ng*$p + 1.0}]]
}
proc bl::npn_item {d} {
    lassign $d name model params nets
    set nx [dict get $params nx]
    set cell "bias_npn$nx"
    lassign [g $cell sub] sx1 sy1 sx2 sy2
    # ring +- 1.1 um (TRANS keeps 1.21 from unrelated N+ Activ, 0.9 from GatPoly)
    set xl [expr {ceil((-$sx1 + 1.1)/0.5)*0.5}]
    set xr [expr {ceil(($sx2 + 1.1)/0.5)*0.5}]
    return [dict create kind npn name $name cell $cell nets [lrange $nets 0 3] row N0 ox $xl w [expr {$xl + $xr}]]
}
proc bl::res_cell {model params} {
    set w [um [dict get $params w]]; set l [um [dict get $params l]]
    return "bias_${model}_[fmt $w]_[fmt $l]"
}

# ---------------------------------------------------------------- geometry of the PCells
proc bl::g {cell key} {
    global biasgeom
    if {![info exists biasgeom($cell,$key)]} { error "no geometry $key for cell $cell" }
    return $biasgeom($cell,$key)
}

# ---------------------------------------------------------------- terminals
proc bl::term {net kind pts} {
    # pts: {{l x y} ...} on the grid (um)
    variable terms
    if {![llength $pts]} { error "a terminal of net $net has no grid node" }
    set nodes {}
    foreach p $pts {
        lassign $p l x y
        if {![gr::ongrid $x $y]} { error "terminal of $net at ($x,$y) is off the grid" }
        lappend nodes [list $l [gr::ixof $x] [gr::iyof $y]]
    }
    lappend terms($net) [list $kind $nodes]
}
# grid y values for a Via1 on a vertical Metal1 stripe [y1,y2] (0.05 endcaps)
proc bl::vys {y1 y2} {
    set out {}
    for {set y [gridup [expr {$y1 + 0.145}]]} {$y <= $y2 - 0.145 + 1e-9} {set y [expr {$y + 0.5}]} { lappend out $y }
    return $out
}

# ---------------------------------------------------------------- drawing the items
proc bl::emit_mos {it} {
    variable vdd; variable gnd
    dict with it {}
    lassign $nets nd ngt ns
    set pch [expr {$type eq "p"}]
    set dl [expr {$pch ? "hvpdiff" : "hvndiff"}]
    set fl [expr {$pch ? "hvpfet" : "hvnfet"}]
    set cl [expr {$pch ? "hvpdc" : "hvndc"}]
    switch -- $row {
        P2 { set yg [y p2_gate]; set yd1 [y p2_diff]; set yd2 [expr {$yd1 + $wf}]; set dir 1
             set rail $vdd; set ysupply [lindex [y vdd_rail] 0]; set yfree [y p2_top] }
        P1 { set yg [y p1_gate]; set yd1 [y p1_diff]; set yd2 [expr {$yd1 - $wf}]; set dir -1
             set rail $vdd; set ysupply [lindex [y vdd_rail] 1]; set yfree [y p1_bot] }
        N0 { set yg [y n0_gate]; set yd1 [y n0_diff]; set yd2 [expr {$yd1 + $wf}]; set dir 1
             set rail $gnd; set ysupply [lindex [y gnd_rail] 0]; set yfree [y n0_top] }
    }
    # yd1: diff edge at the gate strip, yd2: the far edge
    set x0 [expr {$x + 0.5}]
    set xe [expr {$x0 + $ng*$p}]
    set ya [expr {min($yd1,$yd2)}]; set yb [expr {max($yd1,$yd2)}]
    r $dl [expr {$x0-0.15}] $ya [expr {$xe+0.15}] $yb
    # gates: fingers from the strip to 0.18 past the far diff edge
    for {set k 0} {$k < $ng} {incr k} {
        set xc [expr {$x0 + $k*$p + $p/2.0}]
        r poly [expr {$xc-$l/2.0}] $yg [expr {$xc+$l/2.0}] [expr {$yd2 + $dir*0.18}]
        r $fl [expr {$xc-$l/2.0}] $ya [expr {$xc+$l/2.0}] $yb
    }
    set gx1 [expr {$x0 + $p/2.0 - $l/2.0}]; set gx2 [expr {$xe - $p/2.0 + $l/2.0}]
    r poly $gx1 [expr {$yg-0.15}] $gx2 [expr {$yg+0.15}]
    set pcs {}
    for {set xx [gridup [expr {$gx1+0.15}]]} {$xx <= $gx2 - 0.15 + 1e-9} {set xx [expr {$xx + 0.5}]} { lappend pcs $xx }
    if {![llength $pcs]} { error "[dict get $it name]: no poly contact position on the grid" }
    foreach xx $pcs { r pc [expr {$xx-0.08}] [expr {$yg-0.08}] [expr {$xx+0.08}] [expr {$yg+0.08}] }
    set bx1 [expr {[lindex $pcs 0]-0.15}]; set bx2 [expr {[lindex $pcs end]+0.15}]
    if {$bx2 - $bx1 < 0.45} { set c [expr {($bx1+$bx2)/2.0}]; set bx1 [expr {$c-0.225}]; set bx2 [expr {$c+0.225}] }
    r metal1 $bx1 [expr {$yg-0.105}] $bx2 [expr {$yg+0.105}]
    term $ngt v1 [lmap xx $pcs { list 0 $xx $yg }]
    # source/drain stripes: contacts, Metal1 to the rail (supply) or towards the free side
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x0 + $k*$p}]
        set net [expr {$k % 2 == 0 ? $ns : $nd}]
        set c1 [expr {$yd1 + $dir*0.07}]; set c2 [expr {$yd2 - $dir*0.07}]
        r $cl [expr {$xs-0.08}] $c1 [expr {$xs+0.08}] $c2
        if {$net eq $rail} {
            r metal1 [expr {$xs-0.13}] $c1 [expr {$xs+0.13}] [expr {$ysupply + $dir*0.1}]
        } else {
            r metal1 [expr {$xs-0.13}] $c1 [expr {$xs+0.13}] $yfree
            set ys [vys [expr {min($c1,$yfree)}] [expr {max($c1,$yfree)}]]
            term $net v1 [lmap yy $ys { list 0 $xs $yy }]
        }
    }
}

proc bl::emit_npn {it} {
    variable gnd
    dict with it {}
    lassign $nets nc nbase ne nsub
    if {$nsub ne $gnd} { error "$name: substrate on $nsub (gnd only)" }
    set xo [expr {$x + $ox}]; set yo [y hbt_oy]
    variable cells; lappend cells [list $cell 0 $xo $yo]
    lassign [g $cell c] cx1 cy1 cx2 cy2
    lassign [g $cell b] bx1 by1 bx2 by2
    lassign [g $cell e] ex1 ey1 ex2 ey2
    lassign [g $cell sub] sx1 sy1 sx2 sy2
    lassign [g $cell subin] ix1 iy1 ix2 iy2
    # substrate ring: contacts and Metal1 on its two sides, up to the gnd rail
    set yr [lindex [y gnd_rail] 0]
    foreach {a b} [list $sx1 $ix1 $ix2 $sx2] {
        r psc [expr {$xo+$a+0.1}] [expr {$yo+$sy1+0.2}] [expr {$xo+$b-0.1}] [expr {$yo+$sy2-0.2}]
        r metal1 [expr {$xo+$a+0.07}] [expr {$yo+$sy1+0.17}] [expr {$xo+$b-0.07}] [expr {$yr+0.1}]
    }
    # emitter: the Metal2 plate (nodes inside it); other nets keep clear of it
    variable obst
    lappend obst [list 0 [expr {$xo+$ex1}] [expr {$yo+$ey1}] [expr {$xo+$ex2}] [expr {$yo+$ey2}] $ne]
    set pts {}
    for {set xx [gridup [expr {$xo+$ex1}]]} {$xx <= $xo+$ex2+1e-9} {set xx [expr {$xx+0.5}]} {
        for {set yy [gridup [expr {$yo+$ey1}]]} {$yy <= $yo+$ey2+1e-9} {set yy [expr {$yy+0.5}]} { lappend pts [list 0 $xx $yy] }
    }
    term $ne m2 $pts
    # base: Metal1 from the strip down to a row of grid nodes
    set yb [griddn [expr {$yo + $by1 - 0.5}]]
    set xa [gridup [expr {$xo + $bx1 + 0.15}]]; set xb [griddn [expr {$xo + $bx2 - 0.15}]]
    r metal1 [expr {$xa-0.13}] [expr {$yb-0.145}] [expr {$xb+0.13}] [expr {$yo+$by2}]
    set pts {}
    for {set xx $xa} {$xx <= $xb+1e-9} {set xx [expr {$xx+0.5}]} { lappend pts [list 0 $xx $yb] }
    term $nbase v1 $pts
    # collector: to the gnd rail on Metal1, or Metal1 up to a row of grid nodes
    set xa [gridup [expr {$xo + $cx1 + 0.15}]]; set xb [griddn [expr {$xo + $cx2 - 0.15}]]
    if {$nc eq $gnd} {
        r metal1 [expr {$xa-0.13}] [expr {$yo+$cy1}] [expr {$xb+0.13}] [expr {$yr+0.1}]
    } else {
        set yc [gridup [expr {$yo + $cy2 + 0.3}]]
        r metal1 [expr {$xa-0.13}] [expr {$yo+$cy1}] [expr {$xb+0.13}] [expr {$yc+0.145}]
        set pts {}
        for {set xx $xa} {$xx <= $xb+1e-9} {set xx [expr {$xx+0.5}]} { lappend pts [list 0 $xx $yc] }
        term $nc v1 $pts
    }
}

# resistor block: lanes of PCells rotated 90 (Magic: (x,y) -> (y,-x), the body along +x)
proc bl::emit_rblock {it} {
    variable cells
    dict with it {}
    foreach lane $lanes yl [y lanes] {
        set xx [expr {$x + 1.5}]
        foreach rr $lane {
            lassign $rr rname cell rnets rl
            lassign [g $cell p1] ax1 ay1 ax2 ay2
            lassign [g $cell p2] bx1 by1 bx2 by2
            # pad p1's centre on the grid at (xx, yl): rotated, its centre is (ox - (ay1+ay2)/2, oy - (ax1+ax2)/2)
            set ox [expr {$xx - ($ay1+$ay2)/2.0}]
            set oy [expr {$yl + ($ax1+$ax2)/2.0}]
            lappend cells [list $cell 90 $ox $oy]
            foreach pd {p1 p2} n [lrange $rnets 0 1] {
                lassign [g $cell $pd] px1 py1 px2 py2
                set cx [expr {$ox + ($py1+$py2)/2.0}]
                set gx [expr {round($cx/0.5)*0.5}]
                # Metal1 from the pad to the grid node
                r metal1 [expr {min($ox+$py1, $gx-0.15)}] [expr {$oy-$px2}] [expr {max($ox+$py2, $gx+0.15)}] [expr {$oy-$px1}]
                term $n v1 [list [list 0 $gx $yl]]
            }
            set xx [expr {$xx + $rl}]
        }
    }
}

proc bl::emit_cap {it} {
    variable cells; variable obst
    dict with it {}
    lassign $nets ntop nbot
    set oy [expr {[y cap_cy] - $cl/2.0}]
    set ox [expr {$x + 2.5}]
    lappend cells [list $cell 0 $ox $oy]
    lassign [g $cell bot] bx1 by1 bx2 by2
    lassign [g $cell top] tx1 ty1 tx2 ty2
    set cy [y cap_cy]
    # bottom plate: Metal5 out to the left, Via4 onto a Metal4 node
    set xs [expr {$ox + $bx1 - 1.4}]
    r metal5 [expr {$xs-0.25}] [expr {$cy-0.75}] [expr {$ox+$bx1+0.2}] [expr {$cy+0.75}]
    r metal4 [expr {$xs-0.145}] [expr {$cy-0.145}] [expr {$xs+0.145}] [expr {$cy+0.145}]
    r via4 [expr {$xs-0.1}] [expr {$cy-0.1}] [expr {$xs+0.1}] [expr {$cy+0.1}]
    term $nbot v1 [list [list 2 $xs $cy]]
    # top plate: TopMetal1 out to the right, TopVia1 onto a Metal5 island, Via4 onto a Metal4 node
    set xt [expr {$ox + $bx2 + 1.9}]
    r metal6 [expr {$ox+$tx2-0.2}] [expr {$cy-0.95}] [expr {$xt+0.95}] [expr {$cy+0.95}]
    r via5 [expr {$xt-0.63}] [expr {$cy-0.63}] [expr {$xt+0.63}] [expr {$cy+0.63}]
    r metal4 [expr {$xt-0.145}] [expr {$cy-0.145}] [expr {$xt+0.145}] [expr {$cy+0.145}]
    r via4 [expr {$xt-0.1}] [expr {$cy-0.1}] [expr {$xt+0.1}] [expr {$cy+0.1}]
    term $ntop v1 [list [list 2 $xt $cy]]
    # Metal5 is a routing layer elsewhere: not here (the bottom plate, its extension, the island)
    lappend obst [list 3 [expr {$xs-0.25}] [expr {$oy+$by1}] [expr {$ox+$bx2}] [expr {$oy+$by2}]]
    lappend obst [list 3 [expr {$xt-0.63}] [expr {$cy-0.63}] [expr {$xt+0.63}] [expr {$cy+0.63}]]
}

# a single resistor rotated 90 (any width; the block's lanes hold the 0.5 um ones)
proc bl::emit_res {it} {
    variable cells
    dict with it {}
    lassign [g $cell p1] ax1 ay1 ax2 ay2
    set yl [y n0_mid]
    set xx [expr {$x + 1.5}]
    set ox [expr {$xx - ($ay1+$ay2)/2.0}]
    set oy [gridup [expr {$yl + ($ax1+$ax2)/2.0}]]
    lappend cells [list $cell 90 $ox $oy]
    foreach pd {p1 p2} n [lrange $nets 0 1] {
        lassign [g $cell $pd] px1 py1 px2 py2
        set cx [expr {$ox + ($py1+$py2)/2.0}]
        set gx [expr {round($cx/0.5)*0.5}]
        set ya [expr {$oy-$px2}]; set yb [expr {$oy-$px1}]
        r metal1 [expr {min($ox+$py1, $gx-0.15)}] $ya [expr {max($ox+$py2, $gx+0.15)}] $yb
        term $n v1 [lmap yy [vys $ya $yb] { list 0 $gx $yy }]
    }
}

# ---------------------------------------------------------------- building the item list
proc bl::build_items {} {
    variable devs; variable wmax
    set rows [dict create P1 {} P2 {} N0 {}]
    set caps {}; set rlists [dict create]
    foreach d $devs {
        lassign $d name model params nets
        switch -- $model {
            sg13_hv_pmos - sg13_hv_nmos { set it [mos_item $d]; dict lappend rows [dict get $it row] $it }
            npn13G2 { dict lappend rows N0 [npn_item $d] }
            rppd - rhigh {
                set w [um [dict get $params w]]; set l [um [dict get $params l]]
                lassign $nets a b sub
                if {$sub ne "gnd"} { error "$name: resistor substrate on $sub" }
                set cell [res_cell $model $params]
                if {$w <= 0.5 + 1e-9} {
                    # the PTAT core's emitter resistors in a block of their own, beside Q1/Q2 (their
                    # ground ends next to Q1's emitter); every other one in the shared block
                    set blk [expr {[regexp {^xc\.xref\.xr1} $name] ? "rblock_ref" : "rblock"}]
                    dict lappend rlists $blk [list $name $cell [list $a $b] [expr {ceil(($l + 1.9)/0.5)*0.5}]]
                } else {
                    lassign [g $cell bbox] bx1 by1 bx2 by2
                    dict lappend rows N0 [dict create kind res name $name cell $cell nets [list $a $b] row N0 \
                        w [expr {ceil(($by2-$by1 + 3.0)/0.5)*0.5}]]
                }
            }
            cap_cmim {
                set w [um [dict get $params w]]; set l [um [dict get $params l]]
                lappend caps [dict create kind cap name $name cell "bias_cmim_[fmt $w]_[fmt $l]" nets [lrange $nets 0 1] \
                    cl $l w [expr {ceil(($w + 6.5)/0.5)*0.5}]]
            }
            default { error "$name: no layout for model $model" }
        }
    }
    # the 0.5 um resistors in lanes: longest first, each into the shortest lane
    dict for {blk rlist} $rlists {
        set nl [llength [y lanes]]
        set lanes [lrepeat $nl {}]; set len [lrepeat $nl 0.0]
        foreach rr [lsort -real -decreasing -index 3 $rlist] {
            set k 0; set best 0
            foreach v $len { if {$v < [lindex $len $best]} { set best $k }; incr k }
            lset lanes $best [concat [lindex $lanes $best] [list $rr]]
            lset len $best [expr {[lindex $len $best] + [lindex $rr 3]}]
        }
        set nets {}
        foreach rr $rlist { lappend nets {*}[lindex $rr 2] }
        dict lappend rows N0 [dict create kind rblock name $blk lanes $lanes nets [lsort -unique $nets] row N0 \
            w [expr {ceil(([tcl::mathfunc::max {*}$len] + 2.5)/0.5)*0.5}]]
    }
    return [list $rows $caps]
}

# ---------------------------------------------------------------- placement
# units: a single item or a group of items kept together in a fixed order
proc bl::groups {items} {
    # the magnitude DAC's sources: S7 S5 S3 S1 [b4 .. b0] S2 S4 S6 (a linear gradient along the row
    # moves the segments' mean by at most half a segment pitch from the centre); the PTAT core's
    # HBTs: Q1 amid the eight Q2s, their emitter resistors beside them; each target's replica
    # diode beside its servo's replica TAR (the two sit on one piece of the gnd rail: a ground
    # offset between them is a V_be error of the TAR's current)
    set order {
        {xc.xdm.xs7.xu xc.xdm.xs5.xu xc.xdm.xs3.xu xc.xdm.xs1.xu xc.xdm.xb4.xu xc.xdm.xb3.xu xc.xdm.xb2.xu xc.xdm.xb1.xu xc.xdm.xb0.xu xc.xdm.xs2.xu xc.xdm.xs4.xu xc.xdm.xs6.xu}
        {xc.xref.xq2a xc.xref.xq2b xc.xref.xq2c xc.xref.xq2d xc.xref.xq1 xc.xref.xq2e xc.xref.xq2f xc.xref.xq2g xc.xref.xq2h rblock_ref}
        {xc.xtm.xqr xsm.xrt.xq1}
        {xc.xtt.xqra xc.xtt.xqrb xst.xrt.xq1}
    }
    set byname [dict create]
    foreach it $items { dict set byname [dict get $it name] $it }
    set units {}; set used {}
    foreach grp $order {
        set have [lmap n $grp { expr {[dict exists $byname $n] ? $n : [continue]} }]
        if {![llength $have]} continue
        if {[llength $have] != [llength $grp]} { error "group {$grp}: only {$have} found in the netlist" }
        lappend units [dict create members [lmap n $have { dict get $byname $n }]]
        lappend used {*}$have
    }
    foreach it $items {
        if {[dict get $it name] in $used} continue
        lappend units [dict create members [list $it]]
    }
    return [lmap u $units {
        set w 0.0
        foreach it [dict get $u members] { set w [expr {$w + [dict get $it w]}] }
        dict set u w $w
        dict set u name [dict get [lindex [dict get $u members] 0] name]
        set u
    }]
}
proc bl::unit_nets {u} {
    set out {}
    foreach it [dict get $u members] { lappend out {*}[dict get $it nets] }
    return [lsort -unique $out]
}
# legalize: units (with desired centres) into [0, wmax]; returns the units with x set
proc bl::legalize {units want wmax} {
    set order [lsort -real -index 1 [lmap u $units d $want { list $u $d }]]
    set xs {}; set prev 1.0
    foreach e $order {
        lassign $e u d
        set w [dict get $u w]
        set x [expr {max($prev, round(($d - $w/2.0)/0.5)*0.5)}]
        lappend xs $x
        set prev [expr {$x + $w}]
    }
    # from the right: nothing past wmax
    set n [llength $order]
    set lim $wmax
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set w [dict get [lindex $order $i 0] w]
        set x [expr {min([lindex $xs $i], floor(($lim - $w)/0.5 + 1e-9)*0.5)}]
        lset xs $i $x
        set lim $x
    }
    if {$n && [lindex $xs 0] < 1.0 - 1e-9} { error "row overfull: [format %.1f [expr {$wmax - [lindex $xs 0]}]] um of items for $wmax um" }
    return [lmap e $order x $xs { set u [lindex $e 0]; dict set u x $x; set u }]
}
proc bl::place {rows caps} {
    variable wmax
    # anchors: where a net is pulled (pins)
    set anchor [dict create isel $wmax itt $wmax vtrim $wmax en 0.0]
    set big [dict create vdd 1 gnd 1]
    # initial order: by name (a subcircuit's devices together), spread over the width
    set R [dict create]
    foreach row {P1 P2 N0} {
        set us [lsort -command {apply {{a b} { string compare [dict get $a name] [dict get $b name] }}} [groups [dict get $rows $row]]]
        set tot 0.0; foreach u $us { set tot [expr {$tot + [dict get $u w]}] }
        set x 0.0; set want {}
        foreach u $us { lappend want [expr {$x + [dict get $u w]/2.0}]; set x [expr {$x + [dict get $u w]*$wmax/max($tot,1.0)}] }
        dict set R $row [legalize $us $want $wmax]
    }
    set cs [lmap c $caps { dict create members [list $c] w [dict get $c w] name [dict get $c name] }]
    for {set round 0} {$round < 16} {incr round} {
        # net -> list of {unit member-centre}: a group's members at their own places
        set nx [dict create]
        foreach row {P1 P2 N0} {
            foreach u [dict get $R $row] {
                set xm [dict get $u x]
                foreach it [dict get $u members] {
                    set c [expr {$xm + [dict get $it w]/2.0}]
                    foreach n [lsort -unique [dict get $it nets]] { dict lappend nx $n [list [dict get $u name] $c] }
                    set xm [expr {$xm + [dict get $it w]}]
                }
            }
        }
        foreach row {P1 P2 N0} {
            set want {}
            foreach u [dict get $R $row] {
                # a group is moved by the mean pull on its members, relative to their places
                set s 0.0; set k 0
                set xm [dict get $u x]
                foreach it [dict get $u members] {
                    set cm [expr {$xm + [dict get $it w]/2.0}]
                    set off [expr {$cm - ([dict get $u x] + [dict get $u w]/2.0)}]
                    foreach n [lsort -unique [dict get $it nets]] {
                        if {[dict exists $big $n] || ![dict exists $nx $n]} continue
                        set others [lmap p [dict get $nx $n] { expr {[lindex $p 0] eq [dict get $u name] ? [continue] : [lindex $p 1]} }]
                        if {[llength $others] > 30 || ![llength $others]} continue
                        # clique weights: a net of few terminals pulls hardest
                        set wt [expr {1.0/[llength $others]}]
                        foreach o $others { set s [expr {$s + $wt*($o - $off)}]; set k [expr {$k + $wt}] }
                        if {[dict exists $anchor $n]} { set s [expr {$s + 2*([dict get $anchor $n] - $off)}]; set k [expr {$k + 2}] }
                    }
                    set xm [expr {$xm + [dict get $it w]}]
                }
                set c [expr {[dict get $u x] + [dict get $u w]/2.0}]
                lappend want [expr {$k > 0 ? 0.5*$c + 0.5*$s/$k : $c}]
            }
            dict set R $row [legalize [dict get $R $row] $want $wmax]
        }
    }
    # spread every row over the width: positions scaled from the rows' own extent to [0, wmax]
    foreach row {P1 P2 N0} {
        set us [dict get $R $row]
        if {![llength $us]} continue
        set tot 0.0; foreach u $us { set tot [expr {$tot + [dict get $u w]}] }
        set x1 [dict get [lindex $us 0] x]
        set x2 [expr {[dict get [lindex $us end] x] + [dict get [lindex $us end] w]}]
        set want {}
        foreach u $us {
            set c [expr {[dict get $u x] + [dict get $u w]/2.0}]
            lappend want [expr {($c - $x1)/max($x2 - $x1, 1.0)*$wmax}]
        }
        dict set R $row [legalize $us $want $wmax]
    }
    # the capacitors over the rows, at their nets' centres
    set nx [dict create]
    foreach row {P1 P2 N0} {
        foreach u [dict get $R $row] {
            set c [expr {[dict get $u x] + [dict get $u w]/2.0}]
            foreach n [unit_nets $u] { dict lappend nx $n $c }
        }
    }
    set want {}
    foreach u $cs {
        set s 0.0; set k 0
        foreach n [unit_nets $u] {
            if {[dict exists $big $n] || ![dict exists $nx $n]} continue
            foreach o [dict get $nx $n] { set s [expr {$s + $o}]; incr k }
        }
        lappend want [expr {$k ? $s/$k : $wmax/2.0}]
    }
    # capacitors keep 2 um apart (TopMetal1 space 1.64)
    set cs [lmap u $cs { dict set u w [expr {[dict get $u w] + 2.0}]; set u }]
    set cs [legalize $cs $want $wmax]
    # flatten units into placed items
    set placed {}
    foreach row {P1 P2 N0} {
        foreach u [dict get $R $row] {
            set x [dict get $u x]
            foreach it [dict get $u members] { dict set it x $x; lappend placed $it; set x [expr {$x + [dict get $it w]}] }
        }
    }
    foreach u $cs { set it [lindex [dict get $u members] 0]; dict set it x [dict get $u x]; lappend placed $it }
    return $placed
}

# ---------------------------------------------------------------- the build
proc bl::build {} {
    global glancel_pcells glancel_outdir glancel_kpy glancel_root glancel_bias_width env
    variable devs; variable items; variable rects; variable cells; variable terms; variable obst
    variable pins; variable wmax; variable G; variable vdd; variable gnd
    if {[info exists glancel_bias_width]} { set wmax $glancel_bias_width }
    set subs [parse [list [file join $glancel_root cells tar tar.spice] [file join $glancel_root cells bias bias.spice]]]
    set ports [dict get $subs bias ports]
    set m [dict create]; foreach p $ports { dict set m $p $p }
    set devs {}
    flatten $subs bias "" $m
    # geometry of the PCells
    set specs {}
    foreach d $devs {
        lassign $d name model params nets
        switch -- $model {
            npn13G2 { lappend specs "bias_npn[dict get $params nx]:npn" }
            rppd - rhigh { lappend specs "[res_cell $model $params]:res" }
            cap_cmim { lappend specs "bias_cmim_[fmt [um [dict get $params w]]]_[fmt [um [dict get $params l]]]:cap" }
        }
    }
    file mkdir $glancel_outdir
    set geom [file join $glancel_outdir bias_geom.tcl]
    exec $glancel_kpy [file join $glancel_root tools layout bias_geom.py] $glancel_pcells $geom {*}[lsort -unique $specs]
    uplevel #0 [list source $geom]

    lassign [build_items] rows caps
    foreach row {P1 P2 N0} {
        set t 0.0; foreach it [dict get $rows $row] { set t [expr {$t + [dict get $it w]}] }
        puts [format "ROW %s: %3d items, %.1f um of %.1f" $row [llength [dict get $rows $row]] $t $wmax]
    }
    set items [place $rows $caps]
    if {[info exists env(BLAY_DEBUG)]} {
        set fh [open [file join $glancel_outdir bias_place.txt] w]
        foreach it $items { puts $fh [format "%-6s %-26s x %7.1f w %5.1f  %s" [expr {[dict exists $it row] ? [dict get $it row] : "cap"}] [dict get $it name] [dict get $it x] [dict get $it w] [dict get $it nets]] }
        close $fh
    }
    set xmax 0.0
    foreach it $items { set xmax [expr {max($xmax, [dict get $it x] + [dict get $it w])}] }
    set xmax [expr {ceil($xmax/$G)*$G + 1.0}]
    # grid: x 0 .. xmax, y 0 .. 18.0 (the row y = 0 holds only the bottom pins' stubs)
    set ny [expr {int(round([lindex [y gnd_rail] 1]/$G - 0.6)) + 1}]
    set nx [expr {int(round($xmax/$G)) + 1}]
    gr::init $nx $ny 0.0 0.0 $G 4
    for {set i 0} {$i < $nx} {incr i} { foreach l {0 1 2 3} { gr::block $l $i 0 } }
    array unset terms; set rects {}; set cells {}; set obst {}; set pins {}
    # wells, taps, rails
    r nwell 0 0 $xmax [y nwell_top]
    lassign [y vdd_rail] a b; r metal1 0 $a $xmax $b
    lassign [y ntap] a b; r hvnsd 0.7 $a [expr {$xmax-0.7}] $b; r hvnsc 0.77 [expr {$a+0.07}] [expr {$xmax-0.77}] [expr {$b-0.07}]
    lassign [y gnd_rail] a b; r metal1 0 $a $xmax $b
    lassign [y ptap] a b; r psd 0.3 $a [expr {$xmax-0.3}] $b; r psc 0.37 [expr {$a+0.07}] [expr {$xmax-0.37}] [expr {$b-0.07}]
    # the rails as terminals of vdd and gnd (every grid node along them)
    set yv [expr {([lindex [y vdd_rail] 0] + [lindex [y vdd_rail] 1])/2.0}]
    set yv [expr {round($yv/$G)*$G}]
    set yg [expr {floor(([lindex [y gnd_rail] 1] - 0.145)/$G)*$G}]
    set railv {}; set railg {}
    for {set xx 1.0} {$xx <= $xmax - 1.0 + 1e-9} {set xx [expr {$xx + $G}]} { lappend railv [list 0 $xx $yv]; lappend railg [list 0 $xx $yg] }
    term $vdd rail $railv
    term $gnd rail $railg
    # the items
    foreach it $items { emit_[dict get $it kind] $it }
    # the rails' TopMetal2 straps and their via stacks
    rail_straps $xmax
    # obstacles (e.g. HBT emitter plates: only their net comes near)
    foreach o $obst { gr::block_rect {*}$o }
    # pins
    make_pins $ports $xmax
    # route
    route_all
    bottom_pins
    # paint
    draw_all $xmax
    return [list $xmax [lindex [y gnd_rail] 1]]
}

# ---------------------------------------------------------------- rail straps
# Both rails (Metal1, 0.9 um: 0.12 Ohm/um) carry a TopMetal2 strap (2 um: 0.0055 Ohm/um) tied to
# them by via stacks Metal1..TopMetal2 about every 12 um: along the 600 um strip the rails would
# otherwise drop millivolts between blocks that must share a potential (the DAC's sources and the
# gate-line diode on vdd; a target's replica diode and its servo's replica TAR on gnd). The vdd
# stacks (their TopMetal1 pads in the capacitors' band) keep 2.6 um from the capacitors' plates.
proc bl::rail_straps {xmax} {
    variable items
    set capr {}
    foreach it $items {
        if {[dict get $it kind] eq "cap"} { lappend capr [list [dict get $it x] [expr {[dict get $it x] + [dict get $it w]}]] }
    }
    lassign [y vdd_rail] va vb; set yv [expr {($va+$vb)/2.0}]
    lassign [y gnd_rail] ga gb; set yg [expr {($ga+$gb)/2.0}]
    set ygt [expr {$gb - 0.95}]
    r metal7 0.5 [expr {$yv-1.0}] [expr {$xmax-0.5}] [expr {$yv+1.0}]
    r metal7 0.5 [expr {$gb-2.0}] [expr {$xmax-0.5}] $gb
    set nv 0; set ng 0
    foreach {net yr yt xlim} [list vdd $yv $yv [expr {$xmax-2.5}] gnd $yg $ygt [expr {$xmax-16.0}]] {
        set last -100.0
        for {set x 2.5} {$x <= $xlim + 1e-9} {set x [expr {$x + 0.5}]} {
            if {$x - $last < 12.0} continue
            if {$net eq "vdd"} {
                set ok 1
                foreach c $capr { lassign $c c1 c2; if {$x > $c1 - 2.6 && $x < $c2 + 2.6} { set ok 0; break } }
                if {!$ok} continue
            }
            foreach l {metal2 metal3 metal4} { r $l [expr {$x-0.25}] [expr {$yr-0.25}] [expr {$x+0.25}] [expr {$yr+0.25}] }
            foreach v {via1 via2 via3 via4} { r $v [expr {$x-0.25}] [expr {$yr-0.25}] [expr {$x+0.25}] [expr {$yr+0.25}] }
            r metal5 [expr {$x-0.25}] [expr {min($yr,$yt)-0.25}] [expr {$x+0.25}] [expr {max($yr,$yt)+0.25}]
            r via5 [expr {$x-0.63}] [expr {$yt-0.63}] [expr {$x+0.63}] [expr {$yt+0.63}]
            r metal6 [expr {$x-0.95}] [expr {$yt-0.95}] [expr {$x+0.95}] [expr {$yt+0.95}]
            r via6 [expr {$x-0.95}] [expr {$yt-0.95}] [expr {$x+0.95}] [expr {$yt+0.95}]
            foreach l {0 1 2} { gr::block_rect $l [expr {$x-0.25}] [expr {$yr-0.25}] [expr {$x+0.25}] [expr {$yr+0.25}] }
            gr::block_rect 3 [expr {$x-0.63}] [expr {min($yr,$yt)-0.63}] [expr {$x+0.63}] [expr {max($yr,$yt)+0.63}]
            set last $x
            incr [expr {$net eq "vdd" ? "nv" : "ng"}]
        }
    }
    puts "RAILS TopMetal2 straps: $nv stacks on vdd, $ng on gnd"
}

# ---------------------------------------------------------------- pins
proc bl::make_pins {ports xmax} {
    variable pins; variable terms; variable G; variable vdd; variable gnd
    set ytop [expr {[gr::iyof [lindex [y gnd_rail] 1]] - 1}]
    set ytop [expr {$ytop*$G}]
    set k 0
    foreach n {isel vtrim itt} {
        if {$n ni $ports} { error "port $n missing" }
        set xx [expr {$xmax - 14.0 + 2.0*$k}]
        term $n v1 [list [list 2 $xx $ytop]]
        gr::reserve 2 [gr::ixof $xx] [expr {[gr::iyof $ytop]-1}] $n
        lappend pins [list $n metal4 [expr {$xx-0.145}] [expr {$ytop-0.145}] [expr {$xx+0.145}] [lindex [y gnd_rail] 1] top]
        incr k
    }
    # en: left edge, Metal3
    set ye 7.0
    term en m2 [list [list 1 0.5 $ye]]
    gr::reserve 1 2 [gr::iyof $ye] en
    lappend pins [list en metal3 0.0 [expr {$ye-0.145}] 0.645 [expr {$ye+0.145}] left]
    # supplies. vdd: the rail's left end. gnd: a Metal1 strap from the rail down the left edge to
    # y 10 (the tuner reaches the bias' left edge only below the column's predecoder), and a via
    # stack on the rail near the right end with a Metal4 pin on the top edge (the RF core's gnd)
    lassign [y vdd_rail] a b
    lappend pins [list $vdd metal1 0.0 $a 0.5 $b left]
    lassign [y gnd_rail] a b
    r metal1 0.0 10.0 0.8 $a
    lappend pins [list $gnd metal1 0.0 10.0 0.8 11.0 left]
    set xg [expr {$xmax - 6.0}]
    set g1 [expr {$xg - 0.75}]; set g2 [expr {$xg + 0.75}]
    foreach l {metal2 metal3 metal4} { r $l $g1 [expr {$a+0.05}] $g2 $b }
    foreach v {via1 via2 via3} { r $v [expr {$g1+0.1}] [expr {$a+0.15}] [expr {$g2-0.1}] [expr {$b-0.1}] }
    lappend pins [list $gnd metal4 $g1 [expr {$a+0.05}] $g2 $b top]
    foreach l {0 1 2} { gr::block_rect $l [expr {$g1-0.05}] [expr {$a}] [expr {$g2+0.05}] [expr {$b+0.05}] $gnd }
    # control inputs on the bottom edge (Metal4): the router picks the pin's column among the free
    # Metal4 nodes of the bottom row within 40 um of its net's terminals (bl::bottom_pins draws it)
    variable botpins {}
    foreach n $ports {
        if {$n in {isel vtrim itt en vdd gnd}} continue
        if {![info exists terms($n)]} { error "port $n: no terminal in the layout" }
        set s 0.0; set c 0
        foreach t $terms($n) { foreach nd [lindex $t 1] { set s [expr {$s + [lindex $nd 1]}]; incr c } }
        set want [expr {round($s/$c)}]
        set cand {}
        for {set ix [expr {max(2, $want-80)}]} {$ix <= min([gr::ixof $xmax]-2, $want+80)} {incr ix} {
            if {[gr::owner 2 $ix 1] eq ""} { lappend cand [list 2 [expr {$ix*$G}] 0.5] }
        }
        if {![llength $cand]} { error "port $n: no free node on the bottom edge" }
        term $n pin $cand
        lappend botpins $n
    }
}
# after routing: each bottom pin where its route reached the bottom row
proc bl::bottom_pins {} {
    variable botpins; variable pins
    foreach n $botpins {
        set pix ""
        foreach p [gr::paths $n] {
            foreach nd [list [lindex $p 0] [lindex $p end]] {
                lassign $nd l ix iy
                if {$l == 2 && $iy == 1} { set pix $ix; break }
            }
            if {$pix ne ""} break
        }
        if {$pix eq ""} { error "port $n: its route does not reach the bottom row" }
        set xx [expr {$pix*0.5}]
        lappend pins [list $n metal4 [expr {$xx-0.145}] 0.0 [expr {$xx+0.145}] 0.645 bottom]
    }
}

# ---------------------------------------------------------------- routing
proc bl::route_all {} {
    variable terms; variable vdd; variable gnd
    global glancel_outdir glancel_kpy glancel_root env
    # reserve: every node of a small direct terminal, the two end nodes of a Via1 terminal
    foreach net [array names terms] {
        foreach t $terms($net) {
            lassign $t kind nodes
            if {$kind eq "rail"} continue
            set pick [expr {$kind eq "v1" ? [lsort -unique [list [lindex $nodes 0] [lindex $nodes end]]] : ([llength $nodes] > 12 ? {} : $nodes)}]
            foreach nd $pick { gr::reserve {*}$nd $net }
        }
    }
    # order: nets spanning most first (the supplies before all: their rails are terminals)
    set order {}
    foreach net [array names terms] {
        set xs {}
        foreach t $terms($net) { if {[lindex $t 0] ne "rail"} { foreach nd [lindex $t 1] { lappend xs [lindex $nd 1] } } }
        if {![llength $xs]} continue
        set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        if {$net in [list $vdd $gnd]} { set span 100000 }
        lappend order [list $net $span]
    }
    # the problem for tools/layout/grid_route.py (negotiated congestion; Python for speed)
    set pf [file join $glancel_outdir bias_route.txt]
    set fh [open $pf w]
    puts $fh "grid $gr::NX $gr::NY $gr::NL"
    puts $fh "cost [join $gr::cpref] [join $gr::cother] $gr::cvia"
    set own [dict create]; set hold [dict create]
    set n 0
    foreach o $gr::occ r $gr::rsv {
        if {$o ne ""} { dict lappend own $o $n }
        if {$r ne ""} { dict lappend hold $r $n }
        incr n
    }
    dict for {k v} $own { puts $fh "owner $k [join $v]" }
    dict for {k v} $hold { puts $fh "reserve $k [join $v]" }
    foreach e [lsort -integer -decreasing -index 1 $order] {
        set net [lindex $e 0]
        puts $fh "net $net"
        foreach t $terms($net) {
            lassign $t kind nodes
            puts $fh "term [expr {$kind in {v1 rail} ? "v1" : ($kind eq "pin" ? "pin" : "direct")}] [join [lmap nd $nodes { gr::id {*}$nd }]]"
        }
    }
    close $fh
    set out [file join $glancel_outdir bias_route.out]
    file delete -force $out
    exec $glancel_kpy [file join $glancel_root tools layout grid_route.py] $pf $out
    set fh [open $out]; set res [read $fh]; close $fh
    array unset gr::paths; array unset gr::v1
    set fails {}
    foreach l [split $res \n] {
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            path { lappend gr::paths([lindex $w 1]) [lmap n [lrange $w 2 end] { gr::node $n }] }
            via1 { lappend gr::v1([lindex $w 1]) [gr::node [lindex $w 2]] }
            fail { lappend fails "[lindex $w 1]: [lrange $w 2 end]" }
            stat { puts "ROUTE [lrange $w 1 end]" }
        }
    }
    if {[llength $fails]} {
        foreach f $fails { puts "ROUTE FAIL $f" }
        if {[info exists env(BLAY_PARTIAL)]} return
        error "[llength $fails] nets not routed: [join [lmap f $fails {lindex [split $f :] 0}] {, }]"
    }
}

# ---------------------------------------------------------------- painting
proc bl::draw_all {xmax} {
    variable rects; variable cells; variable pins; variable terms; variable netlabels
    foreach rr $rects {
        lassign $rr layer x1 y1 x2 y2
        box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
        paint $layer
    }
    # routes: wires 0.2 wide, pads 0.29 at vias and ends
    set ml {metal2 metal3 metal4 metal5}; set vl {via2 via3 via4}
    foreach net [array names terms] {
        foreach p [gr::paths $net] {
            set prev ""
            foreach nd $p {
                lassign $nd l ix iy
                lassign [gr::xy $ix $iy] x y
                if {$prev ne ""} {
                    lassign $prev pl px py
                    if {$pl == $l} {
                        box [q [expr {min($px,$x)-0.1}]]um [q [expr {min($py,$y)-0.1}]]um [q [expr {max($px,$x)+0.1}]]um [q [expr {max($py,$y)+0.1}]]um
                        paint [lindex $ml $l]
                    } else {
                        set lo [expr {min($pl,$l)}]
                        foreach k [list $lo [expr {$lo+1}]] {
                            box [q [expr {$x-0.145}]]um [q [expr {$y-0.145}]]um [q [expr {$x+0.145}]]um [q [expr {$y+0.145}]]um
                            paint [lindex $ml $k]
                        }
                    }
                }
                set prev [list $l $x $y]
            }
            foreach nd [list [lindex $p 0] [lindex $p end]] {
                lassign $nd l ix iy
                lassign [gr::xy $ix $iy] x y
                box [q [expr {$x-0.145}]]um [q [expr {$y-0.145}]]um [q [expr {$x+0.145}]]um [q [expr {$y+0.145}]]um
                paint [lindex $ml $l]
            }
        }
        # the vias (after the metals)
        foreach p [gr::paths $net] {
            set prev ""
            foreach nd $p {
                lassign $nd l ix iy
                if {$prev ne "" && [lindex $prev 0] != $l} {
                    lassign [gr::xy $ix $iy] x y
                    box [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
                    paint [lindex $vl [expr {min([lindex $prev 0],$l)}]]
                }
                set prev $nd
            }
        }
        foreach nd [gr::via1s $net] {
            lassign $nd l ix iy
            if {$l != 0} continue
            lassign [gr::xy $ix $iy] x y
            box [q [expr {$x-0.145}]]um [q [expr {$y-0.145}]]um [q [expr {$x+0.145}]]um [q [expr {$y+0.145}]]um
            paint metal2
            box [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
            paint via1
        }
    }
    # the PCells
    foreach c $cells {
        lassign $c cell orient x y
        box 0 0 0 0
        if {$orient eq "0"} { getcell $cell child 0 0 parent [q $x]um [q $y]um } else { getcell $cell $orient child 0 0 parent [q $x]um [q $y]um }
    }
    # pins
    set made {}
    foreach p $pins {
        lassign $p net layer x1 y1 x2 y2
        box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
        paint $layer
        label $net c $layer
        if {$net ni $made} { port make; lappend made $net }
    }
    # internal nets named in the layout (the extracted view's benches read the DAC current at QR's node)
    foreach {n lab} $netlabels {
        set p [lindex [gr::paths $n] 0]
        if {$p eq ""} { error "net $n (label $lab): no route" }
        set nd [lindex $p 0]
        foreach cand $p { if {[lindex $cand 0] == 1} { set nd $cand; break } }
        lassign $nd l ix iy
        lassign [gr::xy $ix $iy] x y
        box [q [expr {$x-0.1}]]um [q [expr {$y-0.1}]]um [q [expr {$x+0.1}]]um [q [expr {$y+0.1}]]um
        label $lab c [lindex $ml $l]
    }
}

# ---------------------------------------------------------------- run
if {![info exists glancel_root]} { set glancel_root [pwd] }
if {![info exists glancel_pcells]} { set glancel_pcells [file join $glancel_root build layout bias_pcells.gds] }
if {![info exists glancel_outdir]} { set glancel_outdir [file join $glancel_root build layout] }
if {![info exists glancel_kpy]} { set glancel_kpy python3 }
source [file join $glancel_root tools layout grid_router.tcl]
gds readonly true
gds read $glancel_pcells
load bias -silent
select top cell
set bl_size [bl::build]
load bias
gds write [file join $glancel_outdir bias.gds]
# the pins' positions, for the planted-fault tests
set pt ""
foreach p $bl::pins {
    lassign $p n layer x1 y1 x2 y2 side
    if {[string match "*$n *" " $pt"]} continue
    append pt "$n [format %.3f [expr {($x1+$x2)/2.0}]] [format %.3f [expr {($y1+$y2)/2.0}]]\n"
}
set fh [open [file join $glancel_outdir bias_pins.txt] w]; puts -nonewline $fh $pt; close $fh
puts "bias: wrote [file join $glancel_outdir bias.gds] (x to [lindex $bl_size 0], top y = [lindex $bl_size 1])"
if {![info exists glancel_noquit]} { quit -noprompt }
