# Glancel: the routing grid of cells/bias/layout.tcl (pure Tcl bookkeeping; the search itself is
# tools/layout/grid_route.py, which reads the grid, owners, reservations and terminals the layout
# script writes from here, and whose paths come back into gr::paths / gr::v1 for drawing).
#
# Routing layers on one square grid (pitch 0.5 um): 0 = Metal2 (vertical preferred),
# 1 = Metal3 (horizontal), 2 = Metal4 (vertical), 3 = Metal5 (horizontal). A grid node holds at
# most one net. Drawn wires are 0.2 um wide and every via has 0.29 x 0.29 um pads, so two
# different nets on neighbouring nodes keep 0.21 um (the Metal2..Metal5 space).
#
#   gr::init NX NY X0 Y0 PITCH ?NL?     grid: node (ix,iy) at (X0 + ix*PITCH, Y0 + iy*PITCH)
#   gr::block L IX IY                   a node no net may use
#   gr::block_rect L X1 Y1 X2 Y2 ?NET?  every node of layer L whose pad would come closer than the
#                                       Metal2..5 space to the rectangle (um) is blocked (or only
#                                       NET may use it)
#   gr::reserve L IX IY NET             a node held for NET (a terminal's access node)
#   gr::paths NET / gr::via1s NET       the routed paths (node lists {L IX IY}) / Via1 nodes
namespace eval gr {
    variable NX 0; variable NY 0; variable X0 0.0; variable Y0 0.0; variable P 0.5; variable NL 3
    variable occ {}       ;# per node: "" free, "#" blocked, else the net
    variable rsv {}       ;# per node: "" or the net it is reserved for
    variable paths        ;# paths(net) list of node lists
    variable v1           ;# v1(net) list of nodes with a Via1
    # step costs for the router: per layer, preferred / other direction; via
    variable cpref {2 2 3 3}
    variable cother {7 6 3 8}
    variable cvia 6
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
proc gr::paths {net} { variable paths; expr {[info exists paths($net)] ? $paths($net) : {}} }
proc gr::via1s {net} { variable v1; expr {[info exists v1($net)] ? $v1($net) : {}} }

