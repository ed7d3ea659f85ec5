# Glancel: a small grid maze router (pure Tcl), used by cells/bias/layout.tcl.
#
# Routing layers on one square grid (pitch 0.5 um): 0 = Metal2 (vertical preferred),
# 1 = Metal3 (horizontal), 2 = Metal4 (vertical), 3 = Metal5 (horizontal; gr::init ... NL 4). A grid node holds at most one net. Drawn
# wires are 0.2 um wide and every via has 0.29 x 0.29 um pads, so two different nets on
# neighbouring nodes keep 0.21 um (the Metal2..Metal4 space) and no other spacing check is needed.
# Two vias never stack on one node (the middle layer would be a lone pad under its minimum area):
# a layer change must be followed by a step on the new layer. A terminal reached through a Via1
# (its Metal1 under a Metal2 node) is left and entered on Metal2 by a step, for the same reason.
#
# Nets are routed one at a time, as trees: A* (bucket queue, integer costs) from everything the
# net already has to the nearest node of any terminal not yet connected, until all are.
#
#   gr::init NX NY X0 Y0 PITCH          grid: node (ix,iy) at (X0 + ix*PITCH, Y0 + iy*PITCH)
#   gr::block L IX IY                   a node no net may use
#   gr::block_rect L X1 Y1 X2 Y2        every node of layer L whose pad would come closer than the
#                                       Metal2..4 space to the rectangle (um) is blocked
#   gr::reserve L IX IY NET             a node only NET may use (a terminal's access node)
#   gr::route NET TERMS                 TERMS: list of terminals, each {kind nodes}, kind v1 (a
#                                       Metal1 shape: a Via1 where the route lands) or m2 (already
#                                       on Metal2), nodes {{L IX IY} ...}; returns 1 on success
#   gr::paths NET                       the routed paths: lists of nodes {L IX IY}
#   gr::via1s NET                       the nodes that need a Via1 under them
namespace eval gr {
    variable NX 0; variable NY 0; variable X0 0.0; variable Y0 0.0; variable P 0.5; variable NL 3
    variable occ {}       ;# per node: "" free, "#" blocked, else the net
    variable rsv {}       ;# per node: "" or the net it is reserved for
    variable paths        ;# paths(net) list of node lists
    variable v1           ;# v1(net) list of nodes with a Via1
    # step costs: [layer] preferred / other direction; via cost
    variable cpref {2 2 3 3}
    variable cother {7 6 3 8}
    variable cvia 6
    variable margin 24    ;# search window beyond the net's box (nodes), widened on failure
    variable stats
    array set stats {expanded 0 searches 0}
    variable lastfail {}  ;# the nodes of the terminals the last failed route did not reach
}

proc gr::init {nx ny x0 y0 p {nl 3}} {
    variable NX $nx; variable NY $ny; variable X0 $x0; variable Y0 $y0; variable P $p; variable NL $nl
    variable occ; variable rsv; variable paths; variable v1
    set occ [lrepeat [expr {$nl*$nx*$ny}] ""]
    set rsv [lrepeat [expr {$nl*$nx*$ny}] ""]
    array unset paths; array unset v1
}
proc gr::id {l ix iy} { variable NX; variable NY; expr {($l*$NY + $iy)*$NX + $ix} }
proc gr::node {n} {
    variable NX; variable NY
    set ix [expr {$n % $NX}]; set t [expr {$n / $NX}]
    return [list [expr {$t / $NY}] $ix [expr {$t % $NY}]]
}
proc gr::inside {ix iy} { variable NX; variable NY; expr {$ix >= 0 && $iy >= 0 && $ix < $NX && $iy < $NY} }
proc gr::xy {ix iy} { variable X0; variable Y0; variable P; list [expr {$X0 + $ix*$P}] [expr {$Y0 + $iy*$P}] }
# nearest node index of a coordinate
proc gr::ixof {x} { variable X0; variable P; expr {int(round(($x - $X0)/$P))} }
proc gr::iyof {y} { variable Y0; variable P; expr {int(round(($y - $Y0)/$P))} }
proc gr::ongrid {x y} {
    variable X0; variable Y0; variable P
    expr {abs(($x-$X0)/$P - round(($x-$X0)/$P)) < 1e-6 && abs(($y-$Y0)/$P - round(($y-$Y0)/$P)) < 1e-6}
}

proc gr::block {l ix iy} {
    variable occ
    if {![inside $ix $iy]} return
    lset occ [id $l $ix $iy] "#"
}
proc gr::owner {l ix iy} {
    variable occ; variable rsv
    if {![inside $ix $iy]} { return "#" }
    set n [id $l $ix $iy]
    set o [lindex $occ $n]
    if {$o ne ""} { return $o }
    return [lindex $rsv $n]
}
# block the nodes of layer l whose 0.29 um pad would come closer than 0.21 um to the rectangle
proc gr::block_rect {l x1 y1 x2 y2 {net ""}} {
    variable X0; variable Y0; variable P; variable occ
    set c [expr {0.145 + 0.21 - 1e-6}]
    set i1 [expr {int(ceil(($x1 - $c - $X0)/$P))}]; set i2 [expr {int(floor(($x2 + $c - $X0)/$P))}]
    set j1 [expr {int(ceil(($y1 - $c - $Y0)/$P))}]; set j2 [expr {int(floor(($y2 + $c - $Y0)/$P))}]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            if {![inside $i $j]} continue
            set n [id $l $i $j]
            set o [lindex $occ $n]
            if {$net ne "" && ($o eq "" || $o eq $net)} { lset occ $n $net } else { lset occ $n "#" }
        }
    }
}
proc gr::reserve {l ix iy net} {
    variable rsv; variable occ
    if {![inside $ix $iy]} { error "reserve: node ($l,$ix,$iy) outside the grid" }
    set n [id $l $ix $iy]
    set o [lindex $occ $n]
    if {$o ne "" && $o ne $net} { return 0 }
    set r [lindex $rsv $n]
    if {$r ne "" && $r ne $net} { return 0 }
    lset rsv $n $net
    return 1
}
proc gr::unreserve {l ix iy net} {
    variable rsv
    set n [id $l $ix $iy]
    if {[lindex $rsv $n] eq $net} { lset rsv $n "" }
}

# take a net's routes out again (its nodes become free; nodes it owns otherwise stay)
proc gr::ripup {net} {
    variable paths; variable v1; variable occ
    if {![info exists paths($net)]} return
    foreach p $paths($net) {
        foreach nd $p {
            set n [id {*}$nd]
            if {[lindex $occ $n] eq $net} { lset occ $n "" }
        }
    }
    set paths($net) {}; set v1($net) {}
}
# the nets whose routes take nodes within d nodes (x and y, any layer) of the given nodes
proc gr::near {nodes d} {
    variable occ; variable NL
    set out [dict create]
    foreach nd $nodes {
        lassign $nd l0 ix0 iy0
        for {set ix [expr {$ix0-$d}]} {$ix <= $ix0+$d} {incr ix} {
            for {set iy [expr {$iy0-$d}]} {$iy <= $iy0+$d} {incr iy} {
                if {![inside $ix $iy]} continue
                for {set l 0} {$l < $NL} {incr l} {
                    set o [lindex $occ [id $l $ix $iy]]
                    if {$o ne "" && $o ne "#"} { dict set out $o 1 }
                }
            }
        }
    }
    return [dict keys $out]
}
proc gr::paths {net} { variable paths; expr {[info exists paths($net)] ? $paths($net) : {}} }
proc gr::via1s {net} { variable v1; expr {[info exists v1($net)] ? $v1($net) : {}} }

# Route one net. terms: {{kind {{l ix iy} ...}} ...}. Returns 1 when every terminal is connected.
proc gr::route {net terms} {
    variable occ; variable paths; variable v1; variable NX; variable margin
    set paths($net) {}; set v1($net) {}
    set nt [llength $terms]
    if {$nt < 2} { return 1 }
    # node -> terminal index, kinds
    set tnode [dict create]
    set k 0
    foreach t $terms {
        lassign $t kind nodes
        foreach nd $nodes {
            lassign $nd l ix iy
            if {![inside $ix $iy]} continue
            set o [owner $l $ix $iy]
            if {$o ne "" && $o ne $net} continue
            dict set tnode [id $l $ix $iy] [list $k $kind]
        }
        incr k
    }
    # every terminal needs a usable node
    set have [lrepeat $nt 0]
    dict for {n v} $tnode { lset have [lindex $v 0] 1 }
    if {[lsearch -exact $have 0] >= 0} {
        set bad [lsearch -all -exact $have 0]
        variable lastfail {}
        foreach i $bad { lappend lastfail {*}[lindex $terms $i 1] }
        error "net $net: terminal(s) $bad have no free access node"
    }
    # start: the terminal with the most nodes (a rail, a long stripe)
    set best 0; set bn -1
    set cnt [lrepeat $nt 0]
    dict for {n v} $tnode { set i [lindex $v 0]; lset cnt $i [expr {[lindex $cnt $i]+1}] }
    for {set i 0} {$i < $nt} {incr i} { if {[lindex $cnt $i] > $bn} { set bn [lindex $cnt $i]; set best $i } }
    set conn [lrepeat $nt 0]; lset conn $best 1
    set tree [dict create]   ;# node -> flag (1: a Via1 access node not yet used: leave by a step)
    dict for {n v} $tnode { if {[lindex $v 0] == $best} { dict set tree $n [expr {[lindex $v 1] eq "v1" ? 1 : 0}] } }
    set left [expr {$nt - 1}]
    while {$left > 0} {
        set targets [dict create]
        dict for {n v} $tnode { if {![lindex $conn [lindex $v 0]]} { dict set targets $n $v } }
        set p ""
        foreach m [list $margin [expr {$margin*4}]] {
            set p [astar $net $tree $targets $m]
            if {$p ne ""} break
        }
        if {$p eq ""} {
            set un {}; variable lastfail {}
            for {set i 0} {$i < $nt} {incr i} {
                if {[lindex $conn $i]} continue
                lappend un $i
                lappend lastfail {*}[lindex $terms $i 1]
            }
            error "net $net: no path to terminal(s) $un"
        }
        # the path: first node from the tree, last node a target
        set first [lindex $p 0]; set last [lindex $p end]
        if {[dict exists $tree $first] && [dict get $tree $first] == 1} { lappend v1($net) [node $first]; dict set tree $first 0 }
        set tv [dict get $targets $last]
        if {[lindex $tv 1] eq "v1"} { lappend v1($net) [node $last] }
        set newly [list [lindex $tv 0]]
        # a path that runs over another unconnected terminal's access node on Metal2 connects it
        # too (a Via1 there: the node is part of a Metal2 wire, never a lone via pad)
        foreach n $p {
            if {$n == $last || ![dict exists $tnode $n]} continue
            lassign [dict get $tnode $n] ti kind
            if {[lindex $conn $ti] || $ti in $newly} continue
            if {[lindex [node $n] 0] != 0} continue
            if {$kind eq "v1"} { lappend v1($net) [node $n] }
            lappend newly $ti
        }
        foreach ti $newly { lset conn $ti 1; incr left -1 }
        foreach n $p { lset occ $n $net; dict set tree $n 0 }
        # the newly connected terminals' other nodes join the tree (Via1 nodes: leave by a step)
        dict for {n v} $tnode {
            if {[lindex $v 0] in $newly && ![dict exists $tree $n]} { dict set tree $n [expr {[lindex $v 1] eq "v1" ? 1 : 0}] }
        }
        lappend paths($net) [lmap n $p { node $n }]
    }
    # the access nodes of the net's terminals that no path used: free them for other nets
    return 1
}

# A* from the tree's nodes to any target node within the window. Returns the node list or "".
# State = node*2 + flag; flag 1: arrived through a via (or a Via1 access node): no via next.
proc gr::astar {net tree targets m} {
    variable occ; variable rsv; variable NX; variable NY; variable NL; variable cpref; variable cother; variable cvia; variable stats
    incr stats(searches)
    # window: the box of the tree and the targets, grown by m nodes in x
    set xs {}
    foreach n [concat [dict keys $tree] [dict keys $targets]] { lappend xs [expr {$n % $NX}] }
    set wx1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - $m)}]
    set wx2 [expr {min($NX-1, [tcl::mathfunc::max {*}$xs] + $m)}]
    # heuristic: distance to the targets' bounding box (nodes), times the cheapest step
    set tx {}; set ty {}
    dict for {n v} $targets { lappend tx [expr {$n % $NX}]; lappend ty [expr {($n / $NX) % $NY}] }
    set tx1 [tcl::mathfunc::min {*}$tx]; set tx2 [tcl::mathfunc::max {*}$tx]
    set ty1 [tcl::mathfunc::min {*}$ty]; set ty2 [tcl::mathfunc::max {*}$ty]
    # weighted A* (h x 2: a little longer than the cheapest path at times, far fewer expansions)
    set cmin 4
    # per state (node*2 + flag): g, parent, f when pushed, expanded -- flat lists (no hashing)
    set NXY [expr {$NX*$NY}]
    set NS [expr {2*$NXY*$NL}]
    set G [lrepeat $NS -1]; set PAR [lrepeat $NS -1]; set FS [lrepeat $NS -1]; set D [lrepeat $NS 0]
    # tree and target membership as flat lists too
    set INT [lrepeat [expr {$NXY*$NL}] 0]
    dict for {n v} $targets { lset INT $n [expr {[lindex $v 1] eq "v1" ? 2 : 1}] }
    dict for {n fl} $tree { lset INT $n 0 }
    array set bq {}; array set bi {}
    set fmin 1000000000; set fmax 0
    dict for {n fl} $tree {
        set s [expr {$n*2 + $fl}]
        lset G $s 0
        set ix [expr {$n % $NX}]; set iy [expr {($n / $NX) % $NY}]
        set h [expr {$cmin*((($ix < $tx1) ? $tx1-$ix : (($ix > $tx2) ? $ix-$tx2 : 0)) + (($iy < $ty1) ? $ty1-$iy : (($iy > $ty2) ? $iy-$ty2 : 0)))}]
        lappend bq($h) $s
        lset FS $s $h
        if {$h < $fmin} { set fmin $h }
        if {$h > $fmax} { set fmax $h }
    }
    set f $fmin
    set found -1
    # buckets: lists read through an index; an entry whose f is not the state's latest is stale
    while {$f <= $fmax} {
        if {![info exists bq($f)]} { incr f; continue }
        if {![info exists bi($f)]} { set bi($f) 0 }
        if {$bi($f) >= [llength $bq($f)]} { unset bq($f) bi($f); incr f; continue }
        set s [lindex $bq($f) $bi($f)]
        incr bi($f)
        if {[lindex $D $s] || [lindex $FS $s] != $f} continue
        lset D $s 1
        incr stats(expanded)
        set n [expr {$s >> 1}]; set fl [expr {$s & 1}]
        set gs [lindex $G $s]
        set tk [lindex $INT $n]
        # a target; a Via1 target (2) must be entered by a step on Metal2
        if {$tk == 1 || ($tk == 2 && $fl == 0)} { set found $s; break }
        set ix [expr {$n % $NX}]; set t [expr {$n / $NX}]; set iy [expr {$t % $NY}]; set l [expr {$t / $NY}]
        set cp [lindex $cpref $l]; set co [lindex $cother $l]
        if {$l % 2} { set cx $cp; set cy $co } else { set cx $co; set cy $cp }
        set nb {}
        if {$ix > $wx1} { lappend nb [expr {$n-1}] $cx 0 [expr {$ix-1}] $iy }
        if {$ix < $wx2} { lappend nb [expr {$n+1}] $cx 0 [expr {$ix+1}] $iy }
        if {$iy > 0} { lappend nb [expr {$n-$NX}] $cy 0 $ix [expr {$iy-1}] }
        if {$iy < $NY-1} { lappend nb [expr {$n+$NX}] $cy 0 $ix [expr {$iy+1}] }
        if {!$fl} {
            if {$l > 0} { lappend nb [expr {$n-$NXY}] $cvia 1 $ix $iy }
            if {$l < $NL-1} { lappend nb [expr {$n+$NXY}] $cvia 1 $ix $iy }
        }
        foreach {mm c nf jx jy} $nb {
            set o [lindex $occ $mm]
            if {$o ne "" && $o ne $net} continue
            set r [lindex $rsv $mm]
            if {$r ne "" && $r ne $net} continue
            set s2 [expr {$mm*2 + $nf}]
            set g2 [expr {$gs + $c}]
            set go [lindex $G $s2]
            if {$go >= 0 && $go <= $g2} continue
            lset G $s2 $g2; lset PAR $s2 $s
            set f2 [expr {$g2 + $cmin*((($jx < $tx1) ? $tx1-$jx : (($jx > $tx2) ? $jx-$tx2 : 0)) + (($jy < $ty1) ? $ty1-$jy : (($jy > $ty2) ? $jy-$ty2 : 0)))}]
            lset FS $s2 $f2
            lappend bq($f2) $s2
            if {$f2 > $fmax} { set fmax $f2 }
        }
    }
    if {$found < 0} { return "" }
    set p {}
    for {set s $found} {$s >= 0} {set s [lindex $PAR $s]} { lappend p [expr {$s >> 1}] }
    return [lreverse $p]
}
