# Glancel tuner (issue 6): top-level layout, Magic Tcl. Places the three blocks as they were
# generated (their GDS read read-only, written back unchanged) and routes them:
#   rfcore_cells (the line, 32 TAR units, termination, match; cells/rfcore/layout.tcl)
#   steer        (decoder and steering column; cells/steer/layout.tcl)
#   bias         (bias core; cells/bias/layout.tcl)
# Nothing is hard-coded about the blocks: their bounding boxes and pins (label, layer, the
# shape under it, the bus it sits on) come from the generated GDS (tools/layout/gds_tool.py pins,
# passed in by tools/layout/tuner_flow.tcl), so compacted blocks drop in.
#
# Variables (set by the flow):
#   glancel_blocks   dict block -> {gds GDS cell CELL bbox {x1 y1 x2 y2} pins {name {L x y sx1 sy1 sx2 sy2 bx1 bx2} ...}}
#                    for the blocks rfcore, steer, bias
#   glancel_outdir   output folder; glancel_variant full|pex (pex: the RF core's extraction variant,
#                    no strip; the output is tuner_pex.gds, otherwise tuner.gds), top cell 'tuner'
#   glancel_noquit   set: do not quit
#
# Frame: the RF core's (node 1 at x = 0, the strip's lower edge at y = 0).
# Floorplan:
#   - rfcore at the origin; the steering column right under it, its outputs b1..b32 under the TAR
#     bases (the x positions must agree: checked), joined by Metal2 bridges across a gap.
#   - bias: the smaller (bounding box) of two candidates, both printed: beside (right of both,
#     beyond the RF core's and the column's right-hand drops, its bottom level with the column's)
#     or under (under the column at its left end). Its pins are on its bottom edge (Metal4) or on
#     its left edge (Metal1..Metal4: isel, itt, vtrim, en, vdd, gnd; they leave it to the left
#     like the column's exits, via stack to Metal4 in the pin's band, drop to the channel).
#   - a routing channel under the lowest block: Metal3 tracks isel, vtrim, btt, en, vdd,
#     gnd; Metal4 drops from every block pin onto its track (via3 only on the own track).
#   - the column's other pins (isel, vtrim, en, vdd, gnd, bit0..bit5, on whichever side edge and
#     Metal1..Metal4) leave it at the nearer side edge on their own layer and turn down on Metal4
#     outside it (lowest signal nearest, supplies outermost): nets to their tracks, bit0..bit5 to
#     the tuner's bottom edge (pins there).
#   - pins: en, vdd, gnd at the left end of their tracks; a0..a7, c0..c5, t0..t3 on the bias'
#     Metal4 drops extended to the bottom edge; bit0..bit5 at the bottom edge; rf on the RF
#     core's pad.
# No metal but the blocks' own is within the RF core's outline: every route is below the RF
# core's bottom edge (13.5 um and more from the strip) or beyond its right end.

namespace eval tun {
    variable gmap {8 metal1 10 metal2 30 metal3 50 metal4 67 metal5 126 metal6 134 metal7}
    variable gap_rs 1.0     ;# RF core bottom -> column top
    variable gap_b 3.0      ;# right-hand drops -> bias (beside)
    variable gap_sb 1.5     ;# column bottom -> bias top (under)
    variable tw 0.5         ;# signal track / drop width
    variable pw 2.0         ;# power track width
    variable tsp 0.6        ;# track spacing
}

proc tun::f {v} { return [format %.3fum $v] }
proc tun::r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc tun::pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc tun::place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [f $x] [f $y]
}
# one via (layer via1..via3) of 0.4 x 0.4 with 0.6 x 0.6 pads on both metals at (x,y)
proc tun::via {k x y} {
    set lo metal$k; set hi metal[expr {$k+1}]
    r $lo [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    r $hi [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    r via$k [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc tun::stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} { via $k $x $y }
}

proc tun::blk {b key} { global glancel_blocks; return [dict get $glancel_blocks $b $key] }
# a pin of block b, moved by the block's offset: {layer x y sx1 sy1 sx2 sy2 bx1 bx2}
proc tun::pinof {b name} {
    variable off
    set p [blk $b pins]
    if {![dict exists $p $name]} { error "block $b has no pin $name" }
    lassign [dict get $off $b] dx dy
    lassign [dict get $p $name] l x y sx1 sy1 sx2 sy2 bx1 bx2
    return [list $l [expr {$x+$dx}] [expr {$y+$dy}] [expr {$sx1+$dx}] [expr {$sy1+$dy}] \
                [expr {$sx2+$dx}] [expr {$sy2+$dy}] [expr {$bx1+$dx}] [expr {$bx2+$dx}]]
}
proc tun::bboxof {b} {
    variable off
    lassign [dict get $off $b] dx dy
    lassign [blk $b bbox] x1 y1 x2 y2
    return [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}
proc tun::mname {gdsl} {
    variable gmap
    if {![dict exists $gmap $gdsl]} { error "no Magic layer for GDS layer $gdsl" }
    return [dict get $gmap $gdsl]
}

proc tun::draw {variant} {
    variable off; variable gap_rs; variable gap_b; variable gap_sb; variable tw; variable pw; variable tsp
    global glancel_blocks
    foreach b {rfcore steer bias} {
        gds readonly true
        gds noduplicates true
        gds read [blk $b gds]
    }
    load tuner -silent

    # ---- placement
    set off [dict create rfcore {0 0}]
    lassign [blk rfcore bbox] rx1 ry1 rx2 ry2
    lassign [blk steer bbox] sx1 sy1 sx2 sy2
    set p1 [dict get [blk rfcore pins] b1]; set q1 [dict get [blk steer pins] b1]
    set dxs [expr {[lindex $p1 1] - [lindex $q1 1]}]
    set dys [expr {$ry1 - $gap_rs - $sy2}]
    dict set off steer [list $dxs $dys]
    lassign [bboxof steer] Sx1 Sy1 Sx2 Sy2
    # the column's exits: every pin but the outputs leaves the column at its nearer side edge
    # on its own layer, turns down on Metal4 at a drop x outside the column and runs to its
    # channel track (nets) or to the tuner's bottom edge (bit0..bit5, pins there). Per side the
    # signals are ordered by y (the lowest nearest the column), the supplies outside them, so
    # that no stub meets another net's drop or via stack on its layer.
    set exits [dict create left {} right {}]
    foreach n {isel vtrim en vdd gnd bit0 bit1 bit2 bit3 bit4 bit5} {
        lassign [pinof steer $n] l x y
        set side [expr {$x - $Sx1 < $Sx2 - $x ? "left" : "right"}]
        dict lappend exits $side [list $n $y [expr {$n in {vdd gnd}}]]
    }
    set xdrop [dict create]; set dmax [dict create left 0 right 0]
    foreach side {left right} {
        set d 1.5
        set order [lsort -command {apply {{a b} {
            set c [expr {[lindex $a 2] - [lindex $b 2]}]
            if {$c} { return $c }
            expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)} }}} [dict get $exits $side]]
        foreach e $order {
            set n [lindex $e 0]
            dict set xdrop $n [expr {$side eq "left" ? $Sx1 - $d : $Sx2 + $d}]
            dict set dmax $side $d
            set d [expr {$d + 1.2}]
        }
    }
    lassign [blk bias bbox] bx1 by1 bx2 by2
    # the bias' pins: on its bottom edge (Metal4: drops, or pins at the tuner's bottom edge) or on
    # its left edge (Metal1..Metal4: they leave it to the left like the column's, lowest nearest)
    set bleft {}; set bbot {}
    foreach n {isel itt vtrim en vdd gnd a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3} {
        if {![dict exists [blk bias pins] $n]} { error "block bias has no pin $n" }
        lassign [dict get [blk bias pins] $n] l x y ax1 ay1 ax2 ay2
        if {$ax1 <= $bx1 + 0.5 && $l in {8 10 30 50} && $n in {isel itt vtrim en vdd gnd}} {
            lappend bleft [list $n $y 0]
        } elseif {$ay1 <= $by1 + 0.5} {
            if {$l != 50} { error "bias pin $n on its bottom edge: expected Metal4 (GDS layer $l)" }
            lappend bbot $n
        } else { error "bias pin $n is neither on the bias' left edge nor on its bottom edge" }
    }
    set bdmax 0; set d 1.5; set bxd [dict create]
    foreach e [lsort -real -index 1 $bleft] {
        dict set bxd [lindex $e 0] $d; set bdmax $d; set d [expr {$d + 1.2}]
    }
    # the channel's height (tracks, spaces, 1 um above, 1 um to the edge): the same for both plans
    set hch 2.0
    foreach {n pwr} {isel 0 vtrim 0 btt 0 en 0 vdd 1 gnd 1} { set hch [expr {$hch + ($pwr ? $pw : $tw) + $tsp}] }
    set hch [expr {$hch - $tsp}]
    set xLl [expr {min($rx1, $Sx1 - [dict get $dmax left]) - 1.5}]
    # the RF core's right-hand drops (btt, vtrim, gnd) reach x = rx2 at most
    # candidates: (beside) bias right of the RF core and the column, its bottom level with the
    # column's (its left-edge exits in the gap); (under) bias under the column at its left end,
    # its left-edge exits under the column just right of the column's own exits
    set xrd [expr {[lindex [dict get [blk rfcore pins] btt] 1] - 1.0}]
    if {[dict get $dmax right] > 0} { set xrd [expr {min($xrd, $Sx2)}] }
    set cands {}
    set xbs [expr {max($rx2, $Sx2 + [dict get $dmax right] + 0.5) + $gap_b + $bdmax - $bx1}]
    lappend cands beside $xbs [expr {$Sy1 - $by1}]
    set xbu [expr {$Sx1 + ($bdmax > 0 ? $bdmax + 1.0 : 0.0) - $bx1}]
    lappend cands under $xbu [expr {$Sy1 - $gap_sb - $by2}]
    set best ""; set bestA 0
    foreach {nm xb ybb} $cands {
        set X1 [expr {min($xLl, $xb + $bx1 - $bdmax - 0.5)}]
        set X2 [expr {max($rx2, $Sx2 + [dict get $dmax right] + 0.5, $xb + $bx2)}]
        set Y2 [expr {max($ry2, $ybb + $by2)}]
        set Y1 [expr {min($Sy1, $ybb + $by1) - $hch}]
        # under: the bias must leave the column's right-hand drops and the RF core's drops free
        if {$nm eq "under" && $xb + $bx2 + 1.5 > $xrd} {
            puts "tuner floorplan: candidate $nm does not fit under the column"; continue
        }
        set A [expr {($X2-$X1)*($Y2-$Y1)}]
        puts [format "tuner floorplan: candidate %-6s %.1f x %.1f um = %.0f um2 (estimate)" $nm [expr {$X2-$X1}] [expr {$Y2-$Y1}] $A]
        if {$best eq "" || $A < $bestA} { set best $nm; set bestA $A; set xb_ $xb; set ybb_ $ybb }
    }
    puts "tuner floorplan: chosen $best"
    set xb $xb_; set ybb $ybb_
    dict set off bias [list $xb $ybb]
    lassign [bboxof bias] Bx1 By1 Bx2 By2
    place [blk rfcore cell] 0 0
    place [blk steer cell] $dxs $dys
    place [blk bias cell] $xb $ybb
    load tuner -silent

    # ---- b1..b32: Metal2 bridges, column output -> TAR base
    for {set k 1} {$k <= 32} {incr k} {
        lassign [pinof rfcore b$k] l x y ax1 ay1 ax2 ay2
        lassign [pinof steer b$k] l2 x2 y2 cx1 cy1 cx2 cy2
        if {$l != 10 || $l2 != 10} { error "b$k: expected Metal2 pins (rfcore $l, steer $l2)" }
        if {abs($x - $x2) > 0.001} { error "b$k: column output at x = $x2, TAR base at x = $x (pitch differs)" }
        r metal2 [expr {max($ax1,$cx1)}] $cy1 [expr {min($ax2,$cx2)}] $ay2
    }

    # ---- the channel
    set ytop [expr {min($Sy1, $By1) - 1.0}]
    set tracks {isel 0 vtrim 0 btt 0 en 0 vdd 1 gnd 1}
    set y $ytop; set ty [dict create]; set tww [dict create]
    foreach {n pwr} $tracks {
        set w [expr {$pwr ? $pw : $tw}]
        dict set ty $n [expr {$y - $w/2.0}]; dict set tww $n $w
        set y [expr {$y - $w - $tsp}]
    }
    set yedge [expr {$y + $tsp - 1.0}]
    set xL [expr {min($xLl, $Bx1 - $bdmax - 0.5)}]
    # drops: net -> list of x (Metal4 verticals from the source down to the track)
    set drops [dict create]
    proc ::tun::drop {n x ysrc w} {
        upvar 1 ty ty drops drops
        set yt [dict get $ty $n]
        r metal4 [expr {$x-$w/2.0}] $ysrc [expr {$x+$w/2.0}] $yt
        # via3 at the track: as wide as the drop
        r metal3 [expr {$x-$w/2.0-0.1}] [expr {$yt-0.3}] [expr {$x+$w/2.0+0.1}] [expr {$yt+0.3}]
        r metal4 [expr {$x-$w/2.0}] [expr {$yt-0.3}] [expr {$x+$w/2.0}] [expr {$yt+0.3}]
        r via3 [expr {$x-$w/2.0+0.05}] [expr {$yt-0.2}] [expr {$x+$w/2.0-0.05}] [expr {$yt+0.2}]
        dict lappend drops $n $x
    }

    # the column's exits (planned above): stub, via stack to Metal4 inside the pin's band, drop
    # and the bias' left-edge pins the same way (itt is net btt)
    set bitdrops {}; set ex {}
    foreach n {isel vtrim en vdd gnd bit0 bit1 bit2 bit3 bit4 bit5} { lappend ex steer $n $n [dict get $xdrop $n] }
    dict for {n d} $bxd { lappend ex bias $n [expr {$n eq "itt" ? "btt" : $n}] [expr {$Bx1 - $d}] }
    foreach {blk n net xd} $ex {
        lassign [pinof $blk $n] l x y ax1 ay1 ax2 ay2
        set k [lsearch -exact {8 10 30 50} $l]
        if {$k < 0} { error "$blk pin $n on GDS layer $l: Metal1..Metal4 expected" }
        incr k
        set ml [mname $l]
        set h [expr {$ay2 - $ay1}]
        set yc [expr {($ay1+$ay2)/2.0}]
        # stub from the pin shape out past the drop
        if {$xd < $ax1} { r $ml [expr {$xd-0.25}] $ay1 [expr {min($ax2, $ax1+1.0)}] $ay2 } else { r $ml [expr {max($ax1, $ax2-1.0)}] $ay1 [expr {$xd+0.25}] $ay2 }
        # via stack inside the band: pads as tall as the band, wide enough for the metal area rule
        set ph [expr {max($h, 0.2)}]
        set pwid [expr {max(0.4, 0.16/$ph)}]
        for {set j $k} {$j < 4} {incr j} {
            foreach m [list metal$j metal[expr {$j+1}]] {
                r $m [expr {$xd-$pwid/2}] [expr {$yc-$ph/2}] [expr {$xd+$pwid/2}] [expr {$yc+$ph/2}]
            }
            set vh [expr {min($ph, 0.3)}]
            r via$j [expr {$xd-0.15}] [expr {$yc-$vh/2}] [expr {$xd+0.15}] [expr {$yc+$vh/2}]
        }
        if {[string match bit* $n]} {
            r metal4 [expr {$xd-0.15}] $yedge [expr {$xd+0.15}] [expr {$yc+$ph/2}]
            pin $n metal4 [expr {$xd-0.15}] $yedge [expr {$xd+0.15}] [expr {$yedge+0.5}]
            lappend bitdrops $n $xd
        } else {
            drop $net $xd $yc 0.3
        }
    }
    # the RF core: btt (Metal2 at its bottom edge), vtrim and gnd (Metal1 buses: at their right ends)
    lassign [pinof rfcore btt] l x y ax1 ay1 ax2 ay2
    if {$l != 10} { error "rfcore pin btt: expected Metal2" }
    set yb [expr {$ay1 - 0.5}]
    r metal2 $ax1 $yb $ax2 $ay2
    stack $x $yb 2 4
    drop btt $x $yb $tw
    foreach n {vtrim gnd} {
        lassign [pinof rfcore $n] l x y ax1 ay1 ax2 ay2 ex1 ex2
        if {$l != 8} { error "rfcore pin $n: expected Metal1" }
        # just past the bus' end (the RF core's own vias near it stay clear), the bus extended
        set yc [expr {($ay1+$ay2)/2.0}]
        if {$n eq "gnd"} {
            set xd [expr {$ex2 + 0.8}]
            r metal1 [expr {$ex2-0.3}] $ay1 [expr {$xd+0.3}] $ay2
        } else { set xd [expr {$ex2 - 0.45}] }
        stack $xd $yc 1 4
        drop $n $xd $yc $tw
    }
    # the bias' net pins on its bottom edge (Metal4): drops as wide as the pin
    foreach {n net} {isel isel itt btt vtrim vtrim en en vdd vdd gnd gnd} {
        if {$n ni $bbot} continue
        lassign [pinof bias $n] l x y ax1 ay1 ax2 ay2
        drop $net [expr {($ax1+$ax2)/2.0}] $ay1 [expr {$ax2-$ax1}]
    }
    # the drops of different nets must keep apart (Metal4 space 0.21 plus the via pads)
    set all {}
    dict for {n xs} $drops { foreach x $xs { lappend all [list $x $n] } }
    foreach {n x} $bitdrops { lappend all [list $x $n] }
    set all [lsort -real -index 0 $all]
    for {set i 1} {$i < [llength $all]} {incr i} {
        lassign [lindex $all [expr {$i-1}]] xa na; lassign [lindex $all $i] xc nc
        if {$na ne $nc && $xc - $xa < 1.0} { error "drops of $na and $nc only [expr {$xc-$xa}] um apart" }
    }
    # the tracks
    dict for {n xs} $drops {
        set x1 [::tcl::mathfunc::min {*}$xs]; set x2 [::tcl::mathfunc::max {*}$xs]
        if {$n in {en vdd gnd}} { set x1 $xL }
        set w [dict get $tww $n]; set yt [dict get $ty $n]
        r metal3 [expr {$x1-0.4}] [expr {$yt-$w/2.0}] [expr {$x2+0.4}] [expr {$yt+$w/2.0}]
        if {$n in {en vdd gnd}} { pin $n metal3 $xL [expr {$yt-$w/2.0}] [expr {$xL+0.5}] [expr {$yt+$w/2.0}] }
    }
    # the bias' control inputs: Metal4 to the bottom edge, pins there
    foreach n {a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3} {
        if {$n ni $bbot} { error "bias pin $n: expected on the bias' bottom edge" }
        lassign [pinof bias $n] l x y ax1 ay1 ax2 ay2
        r metal4 $ax1 $yedge $ax2 $ay1
        pin $n metal4 $ax1 $yedge $ax2 [expr {$yedge+0.5}]
    }
    # rf: on the RF core's pad, at the label
    lassign [pinof rfcore rf] l x y ax1 ay1 ax2 ay2
    if {$l != 134} { error "rfcore pin rf: expected TopMetal2" }
    pin rf metal7 [expr {max($ax1, $x-1.0)}] $ay1 [expr {min($ax2, $x+1.0)}] $ay2
    # the extraction variant: the line nodes' landing pads (no strip) as top-level pins, where the
    # ladder model of the line connects in the extracted view
    if {$variant eq "pex"} {
        foreach n [dict keys [blk rfcore pins]] {
            if {![regexp {^n([0-9]+|t)$} $n]} continue
            lassign [pinof rfcore $n] l x y ax1 ay1 ax2 ay2
            pin $n [mname $l] $ax1 $ay1 $ax2 $ay2
        }
    }
    select clear
}

tun::draw $glancel_variant
load tuner
file mkdir $glancel_outdir
set out [file join $glancel_outdir [expr {$glancel_variant eq "full" ? "tuner.gds" : "tuner_pex.gds"}]]
gds write $out
puts "tuner ($glancel_variant): wrote $out"
if {![info exists glancel_noquit]} { quit -noprompt }
