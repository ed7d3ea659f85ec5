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
#   glancel_blocks   dict block -> {gds GDS cell CELL bbox {x1 y1 x2 y2} pins {name {L x y sx1 sy1 sx2 sy2 bx1 bx2} ...}
#                    profile {{x1 x2 ymin} ...}} for the blocks rfcore, steer, bias (a name labelled
#                    again is NAME#2 ..; profile: the block's lower outline, not for the bias)
#   glancel_outdir   output folder; glancel_variant full|pex (pex: the RF core's extraction variant,
#                    no strip; the output is tuner_pex.gds, otherwise tuner.gds), top cell 'tuner'
#   glancel_noquit   set: do not quit
#
# Frame: the RF core's (node 1 at x = 0, the strip's lower edge at y = 0).
# Floorplan (no routing channel):
#   - rfcore at the origin; the steering column right under it, its outputs b1..b32 under the TAR
#     bases (the x positions must agree: checked), joined by Metal2 bridges across a 1 um gap.
#   - bias: right-aligned with the RF core and as high as the column's lower outline allows over
#     its x range (0.6 um below it; the outline is read from the column's GDS, gds_tool.py
#     profile: the column's rows are shallower than its predecoder, so the bias reaches up under
#     the rows). The tuner is then the RF core's width and its top to the bias' bottom edge.
#   - left of the column (between the RF core's left edge and the column's): the tuner's pins
#     bit0..5, en (Metal3 stubs from the column's pins), vdd (Metal1 stub), and three Metal4
#     trunks down to below the column's predecoder: gnd (from the RF core's gnd bus' left end and
#     the column's gnd pin; the tuner's gnd pin), vdd (from the column's vdd pin), en; then Metal3
#     right into the bias' left-edge pins (vdd rail end, gnd strap, en).
#   - right of the column (under the RF core's end): the column's isel/vtrim buses (their right
#     ends), the RF core's btt (Metal2), vtrim and gnd (Metal1 buses' right ends) drop on Metal4
#     to a Metal3 lane per net; the bias' top-edge pins isel, vtrim, itt (= btt), gnd rise on
#     Metal4 to the lanes. Checked: Metal4 verticals and Metal3 lanes of different nets keep
#     0.5 um apart.
#   - pins: rf on the RF core's pad; a0..a7, c0..c5, t0..t3 on the bias' bottom-edge pins (the
#     tuner's bottom edge); the others at the tuner's left edge.
# Around the line: the tuner's own metal within the RF core's outline is the via stacks on its
# buses' ends (gnd at the left end, gnd and vtrim at the right end) and the btt stub, all at
# least 12 um below the strip (outside the line's 10 um keep-out band); every route runs below
# the RF core's bottom edge.

namespace eval tun {
    variable gmap {8 metal1 10 metal2 30 metal3 50 metal4 67 metal5 126 metal6 134 metal7}
    variable gap_rs 1.0     ;# RF core bottom -> column top
    variable gap_sb 0.6     ;# the column's lower outline -> bias top
    variable tw 0.5         ;# signal route width
    variable pw 1.6         ;# supply trunk width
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

# a via stack over a rectangle (Magic makes the cut arrays): metals from..to, the vias between
proc tun::stackr {x1 y1 x2 y2 from to} {
    for {set k $from} {$k <= $to} {incr k} { r metal$k $x1 $y1 $x2 $y2 }
    for {set k $from} {$k < $to} {incr k} { r via$k [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}] }
}
# the lowest shape of a block (its lower outline from the GDS) over [x1,x2], in the tuner frame
proc tun::floor {b x1 x2} {
    variable off
    lassign [dict get $off $b] dx dy
    set y ""
    foreach seg [blk $b profile] {
        lassign $seg a c ymin
        if {$a + $dx >= $x2 || $c + $dx <= $x1} continue
        set v [expr {$ymin + $dy}]
        if {$y eq "" || $v < $y} { set y $v }
    }
    return $y
}
# the routes drawn by hand are checked here: Metal4 verticals {net x w y1 y2} and Metal3
# lanes {net y w x1 x2} of different nets keep 0.5 um apart
proc tun::check_routes {verts lanes} {
    foreach {kind lst} [list M4 $verts M3 $lanes] {
        set n [llength $lst]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $lst $i] na ca wa a1 a2
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                lassign [lindex $lst $j] nb cb wb b1 b2
                if {$na eq $nb} continue
                set apart [expr {abs($ca-$cb) - ($wa+$wb)/2.0}]
                set lo1 [expr {min($a1,$a2)-0.3}]; set hi1 [expr {max($a1,$a2)+0.3}]
                set lo2 [expr {min($b1,$b2)-0.3}]; set hi2 [expr {max($b1,$b2)+0.3}]
                if {$apart < 0.5 && $lo1 < $hi2 && $lo2 < $hi1} { error "$kind routes of $na and $nb only [format %.2f $apart] um apart" }
            }
        }
    }
}

proc tun::draw {variant} {
    variable off; variable gap_rs; variable gap_sb; variable tw; variable pw
    global glancel_blocks
    foreach b {rfcore steer bias} {
        gds readonly true
        gds noduplicates true
        gds read [blk $b gds]
    }
    load tuner -silent

    # ---- placement: RF core at the origin, the column under it (outputs under the TAR bases),
    # the bias right-aligned with the RF core, as high under the column as its lower outline allows
    set off [dict create rfcore {0 0}]
    lassign [blk rfcore bbox] rx1 ry1 rx2 ry2
    lassign [blk steer bbox] sx1 sy1 sx2 sy2
    set p1 [dict get [blk rfcore pins] b1]; set q1 [dict get [blk steer pins] b1]
    set dxs [expr {[lindex $p1 1] - [lindex $q1 1]}]
    set dys [expr {$ry1 - $gap_rs - $sy2}]
    dict set off steer [list $dxs $dys]
    lassign [bboxof steer] Sx1 Sy1 Sx2 Sy2
    lassign [blk bias bbox] bx1 by1 bx2 by2
    set xb [expr {$rx2 - $bx2}]
    if {$xb + $bx1 < $rx1} { error "the bias ([expr {$bx2-$bx1}] um) is wider than the RF core" }
    set fl [list [floor steer [expr {$xb+$bx1-$gap_sb}] [expr {$xb+$bx2+$gap_sb}]] [floor rfcore [expr {$xb+$bx1-$gap_sb}] [expr {$xb+$bx2+$gap_sb}]]]
    set fl [lsearch -all -inline -not -exact $fl ""]
    set ybt [expr {[tcl::mathfunc::min {*}$fl] - $gap_sb}]
    set yb [expr {$ybt - $by2}]
    dict set off bias [list $xb $yb]
    lassign [bboxof bias] Bx1 By1 Bx2 By2
    puts [format "tuner floorplan: bias %.1f x %.1f um at (%.2f, %.2f), under the column's lower outline (%.2f); tuner %.1f x %.1f um" \
        [expr {$Bx2-$Bx1}] [expr {$By2-$By1}] $Bx1 $By1 [expr {$ybt+$gap_sb}] [expr {$rx2-$rx1}] [expr {$ry2-$By1}]]
    if {$Sx1 - 5.7 < $rx1} { error "no room left of the column for the supply and enable trunks" }
    place [blk rfcore cell] 0 0
    place [blk steer cell] $dxs $dys
    place [blk bias cell] $xb $yb
    load tuner -silent

    # ---- b1..b32: Metal2 bridges, column output -> TAR base
    for {set k 1} {$k <= 32} {incr k} {
        lassign [pinof rfcore b$k] l x y ax1 ay1 ax2 ay2
        lassign [pinof steer b$k] l2 x2 y2 cx1 cy1 cx2 cy2
        if {$l != 10 || $l2 != 10} { error "b$k: expected Metal2 pins (rfcore $l, steer $l2)" }
        if {abs($x - $x2) > 0.001} { error "b$k: column output at x = $x2, TAR base at x = $x (pitch differs)" }
        r metal2 [expr {max($ax1,$cx1)}] $cy1 [expr {min($ax2,$cx2)}] $ay2
    }

    # ---- left of the column (x from the RF core's left edge to the column's): the tuner's pins
    # bit0..5, en, vdd (stubs from the column's pins), gnd (the RF core's gnd bus' left end), and
    # three Metal4 trunks down to below the column's predecoder, then Metal3 into the bias' left
    # edge: gnd (x rx1 .. +1.6), vdd (+2.1 .. +3.7), en (+4.45)
    set xg1 $rx1; set xg2 [expr {$rx1 + 1.6}]
    set xv1 [expr {$rx1 + 2.1}]; set xv2 [expr {$rx1 + 3.7}]
    set xe [expr {$rx1 + 4.45}]
    foreach n {bit0 bit1 bit2 bit3 bit4 bit5 en} {
        lassign [pinof steer $n] l x y ax1 ay1 ax2 ay2
        if {$l != 30} { error "column pin $n: expected Metal3" }
        if {$ax1 > $Sx1 + 0.5} { error "column pin $n: expected on the column's left edge" }
        r metal3 $rx1 $ay1 [expr {$ax1 + 0.3}] $ay2
        pin $n metal3 $rx1 $ay1 [expr {$rx1 + 0.5}] $ay2
    }
    # the bias' left-edge pins
    foreach n {en vdd gnd} {
        set cand [lsearch -all -inline -regexp [dict keys [blk bias pins]] "^$n\(#\[0-9\]+\)?\$"]
        foreach c $cand {
            lassign [pinof bias $c] l x y ax1 ay1 ax2 ay2
            if {$ax1 <= $Bx1 + 0.5} {
                # a tall shape (a strap): the band at its label
                if {$ay2 - $ay1 > 1.5} { set ay1 [expr {$y-0.5}]; set ay2 [expr {$y+0.5}] }
                set bp($n) [list $l $ay1 $ay2 $ax2]; break
            }
        }
        if {![info exists bp($n)]} { error "bias pin $n: expected on the bias' left edge" }
    }
    set ypre [floor steer $rx1 [expr {$Bx1 - 0.1}]]
    foreach n {en vdd gnd} {
        lassign $bp($n) l a1 a2
        if {$a2 > $ypre - 1.5} { error "bias pin $n (y up to $a2) is not below the column's predecoder ($ypre)" }
    }
    # en: the column's en pin -> trunk -> bias en (Metal3 at the bias' left edge)
    lassign [pinof steer en] l x y ax1 ay1 ax2 ay2
    set ph [expr {$ay2 - $ay1}]; set pwid [expr {max(0.4, 0.16/max($ph,0.2))}]
    foreach {lo hi} {metal3 metal4} { r $lo [expr {$xe-$pwid/2}] $ay1 [expr {$xe+$pwid/2}] $ay2; r $hi [expr {$xe-$pwid/2}] $ay1 [expr {$xe+$pwid/2}] $ay2 }
    r via3 [expr {$xe-0.15}] [expr {($ay1+$ay2)/2.0-min($ph,0.3)/2}] [expr {$xe+0.15}] [expr {($ay1+$ay2)/2.0+min($ph,0.3)/2}]
    lassign $bp(en) l ea1 ea2
    if {$l != 30} { error "bias pin en: expected Metal3" }
    set yen [expr {($ea1+$ea2)/2.0}]
    r metal4 [expr {$xe-0.25}] [expr {$yen-0.3}] [expr {$xe+0.25}] $ay2
    via 3 $xe $yen
    r metal3 [expr {$xe-0.3}] $ea1 [expr {$Bx1+0.3}] $ea2
    # vdd: the column's vdd pin (Metal1) -> left to the tuner's edge (pin) and down on Metal1 to
    # a stack below the column's bit pins -> trunk -> Metal3 -> stack onto the bias' vdd rail end
    lassign [pinof steer vdd] l x y ax1 ay1 ax2 ay2
    if {$l != 8} { error "column pin vdd: expected Metal1" }
    r metal1 $rx1 $ay1 [expr {$ax1 + 0.3}] $ay2
    pin vdd metal1 $rx1 $ay1 [expr {$rx1 + 0.5}] $ay2
    set ybits [tcl::mathfunc::min {*}[lmap n {bit0 bit1 bit2 bit3 bit4 bit5 en} { lindex [pinof steer $n] 4 }]]
    set yvs [expr {min($ay1, $ybits) - 1.6}]
    r metal1 $xv1 $yvs $xv2 $ay2
    stackr $xv1 $yvs $xv2 [expr {$yvs+1.0}] 1 4
    lassign $bp(vdd) l va1 va2
    if {$l != 8} { error "bias pin vdd: expected Metal1 (the rail's end)" }
    r metal4 $xv1 [expr {$va1}] $xv2 [expr {$yvs+1.0}]
    stackr $xv1 $va1 $xv2 $va2 3 4
    r metal3 $xv1 $va1 [expr {$Bx1-1.0}] $va2
    stackr [expr {$Bx1-2.5}] $va1 [expr {$Bx1-1.0}] $va2 1 3
    r metal1 [expr {$Bx1-2.5}] $va1 [expr {$Bx1+0.4}] $va2
    # gnd: the RF core's gnd bus' left end (a stack) -> trunk (the tuner's pin) -> the column's gnd
    # pin (Metal1 stub, stack) -> Metal3 -> stack onto the bias' left gnd strap (Metal1)
    lassign [pinof rfcore gnd] l x y ax1 ay1 ax2 ay2
    if {$l != 8 || $ax1 > $rx1 + 0.1} { error "RF core pin gnd: expected Metal1 at its left edge" }
    stackr $xg1 [expr {$ay1+0.2}] $xg2 [expr {$ay2-0.2}] 1 4
    lassign [pinof steer gnd] l x y cx1 cy1 cx2 cy2
    if {$l != 8} { error "column pin gnd: expected Metal1" }
    r metal1 $xg1 $cy1 [expr {$cx1 + 0.3}] $cy2
    stackr $xg1 $cy1 $xg2 $cy2 1 4
    lassign $bp(gnd) l ga1 ga2
    if {$l != 8} { error "bias pin gnd: expected Metal1 on its left edge" }
    r metal4 $xg1 $ga1 $xg2 [expr {$ay2-0.2}]
    pin gnd metal4 $xg1 [expr {$ga2+1.0}] $xg2 [expr {$ga2+2.0}]
    stackr $xg1 $ga1 $xg2 $ga2 3 4
    r metal3 $xg1 $ga1 [expr {$Bx1-1.0}] $ga2
    stackr [expr {$Bx1-2.5}] $ga1 [expr {$Bx1-1.0}] $ga2 1 3
    r metal1 [expr {$Bx1-2.5}] $ga1 [expr {$Bx1+0.4}] $ga2

    # ---- right of the column, under the RF core: the bias' top pins isel, vtrim, itt, gnd meet
    # the column's isel/vtrim buses (their right ends), the RF core's btt, vtrim and gnd. Metal4
    # down from the sources to a Metal3 lane per net, Metal4 up from the bias' pins to the lanes
    foreach n {isel vtrim itt gnd} {
        # (a name labelled more than once: the flow lists the others as NAME#2 ..)
        set cand [lsearch -all -inline -regexp [dict keys [blk bias pins]] "^$n\(#\[0-9\]+\)?\$"]
        set ok 0
        foreach c $cand {
            lassign [pinof bias $c] l x y ax1 ay1 ax2 ay2
            if {$l == 50 && $y >= $By2 - 0.5} { set ok 1; break }
        }
        if {!$ok} { error "bias pin $n: expected Metal4 on its top edge" }
        # signal pins at their label (a route may run through the pin), gnd as wide as its shape
        set tp($n) [expr {$n eq "gnd" ? [list [expr {($ax1+$ax2)/2.0}] [expr {$ax2-$ax1}] $ay1 $ay2] : [list $x 0.29 $ay1 $ay2]}]
    }
    set yrf [expr {$ry1 - 0.3}]
    # lanes: gnd highest (wide), then isel, vtrim, btt
    set lane [dict create gnd [expr {$ry1 - 2.1}] isel [expr {$ry1 - 4.1}] vtrim [expr {$ry1 - 5.1}] btt [expr {$ry1 - 6.1}]]
    set lw [dict create gnd 1.2 isel $tw vtrim $tw btt $tw]
    set verts {}; set lanes_x [dict create]
    # column buses: isel (right end +2.0), vtrim (+4.0): Metal4 out of the bus, up to the lane
    foreach n {isel vtrim} ext {2.0 4.0} {
        lassign [pinof steer $n] l x y ax1 ay1 ax2 ay2 ex1 ex2
        if {$l != 50} { error "column pin $n: expected a Metal4 bus" }
        set xc [expr {$ex2 + $ext}]
        r metal4 [expr {$ex2-0.2}] $ay1 [expr {$xc+0.25}] $ay2
        r metal4 [expr {$xc-0.25}] $ay1 [expr {$xc+0.25}] [expr {[dict get $lane $n]+0.3}]
        via 3 $xc [dict get $lane $n]
        lappend verts [list $n $xc 0.5 $ay1 [dict get $lane $n]]
        dict lappend lanes_x $n $xc
    }
    # RF core btt (Metal2 at its bottom edge): stack, down to the btt lane
    lassign [pinof rfcore btt] l x y ax1 ay1 ax2 ay2
    if {$l != 10} { error "rfcore pin btt: expected Metal2" }
    set ys [expr {$ay1 - 0.5}]
    r metal2 $ax1 $ys $ax2 $ay2
    stack $x $ys 2 4
    r metal4 [expr {$x-0.25}] [expr {[dict get $lane btt]-0.3}] [expr {$x+0.25}] $ys
    via 3 $x [dict get $lane btt]
    lappend verts [list btt $x 0.5 $ys [dict get $lane btt]]
    dict lappend lanes_x btt $x
    # RF core vtrim and gnd (Metal1 buses): at their right ends
    foreach n {vtrim gnd} {
        lassign [pinof rfcore $n] l x y ax1 ay1 ax2 ay2 ex1 ex2
        if {$l != 8} { error "rfcore pin $n: expected Metal1" }
        set yc [expr {($ay1+$ay2)/2.0}]
        if {$n eq "gnd"} {
            set xd [expr {$ex2 + 0.8}]
            r metal1 [expr {$ex2-0.3}] $ay1 [expr {$xd+0.6}] $ay2
            stackr [expr {$xd-0.6}] [expr {$yc-0.6}] [expr {$xd+0.6}] [expr {$yc+0.6}] 1 4
            r metal4 [expr {$xd-0.6}] [expr {[dict get $lane gnd]-0.6}] [expr {$xd+0.6}] $yc
            stackr [expr {$xd-0.6}] [expr {[dict get $lane gnd]-0.6}] [expr {$xd+0.6}] [expr {[dict get $lane gnd]+0.6}] 3 4
            lappend verts [list gnd $xd 1.2 $yc [dict get $lane gnd]]
        } else {
            set xd [expr {$ex2 - 0.45}]
            stack $xd $yc 1 4
            r metal4 [expr {$xd-0.25}] [expr {[dict get $lane vtrim]-0.3}] [expr {$xd+0.25}] $yc
            via 3 $xd [dict get $lane vtrim]
            lappend verts [list vtrim $xd 0.5 $yc [dict get $lane vtrim]]
        }
        dict lappend lanes_x $n $xd
    }
    # the bias' pins up to the lanes (itt is net btt)
    foreach n {isel vtrim itt gnd} {
        set net [expr {$n eq "itt" ? "btt" : $n}]
        lassign $tp($n) xc w a1 a2
        set yl [dict get $lane $net]
        if {$net eq "gnd"} {
            r metal4 [expr {$xc-$w/2}] $a1 [expr {$xc+$w/2}] [expr {$yl+0.6}]
            stackr [expr {$xc-$w/2}] [expr {$yl-0.6}] [expr {$xc+$w/2}] [expr {$yl+0.6}] 3 4
        } else {
            r metal4 [expr {$xc-0.145}] $a1 [expr {$xc+0.145}] [expr {$yl+0.3}]
            via 3 $xc $yl
        }
        lappend verts [list $net $xc [expr {max($w,0.5)}] $a2 $yl]
        dict lappend lanes_x $net $xc
    }
    set lanes {}
    dict for {net xs} $lanes_x {
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        set w [dict get $lw $net]; set yl [dict get $lane $net]
        set ext [expr {$net eq "gnd" ? 0.75 : 0.3}]
        r metal3 [expr {$x1-$ext}] [expr {$yl-$w/2}] [expr {$x2+$ext}] [expr {$yl+$w/2}]
        lappend lanes [list $net $yl $w $x1 $x2]
    }
    check_routes $verts $lanes

    # the bias' control inputs: pins on their bias pin shapes (the tuner's bottom edge)
    foreach n {a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3} {
        lassign [pinof bias $n] l x y ax1 ay1 ax2 ay2
        if {$l != 50 || $ay1 > $By1 + 0.05} { error "bias pin $n: expected Metal4 on its bottom edge" }
        pin $n metal4 $ax1 $ay1 $ax2 $ay2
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
