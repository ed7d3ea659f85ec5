# Glancel phase decoder and bias steering layout (issue 5): Magic Tcl script.
#
# Draws the cells of cells/steer/steer.spice, one layout cell per subcircuit and with the same
# names (hierarchical LVS): steer_inv, steer_nand2, steer_nand3 (gates), steer_pre (input
# buffers, enable, predecoders), steer_row (one output: decode, timed gate, switch, pull-down,
# isolation resistor), steer_dummy, and the top cell steer.
# MOS devices come from Magic's kit generator (magic::gencell sg13g2::sg13_hv_nmos/pmos, guard
# 0, gates joined, no gate via; every device variant generated once into its own cell steer_d_*),
# the rhigh resistors from the kit's KLayout PCell (tools/layout/gen_pcells.py, cells steer_r*,
# read read-only from the PCell GDS). Taps, wells, wiring and pins are painted here.
#
# Floorplan (x along the line, y across it; origin = output 1 at the rows' bottom edge):
#   the switch column: 32 steer_row cells side by side at the line section pitch l_s
#   (spec/design.tcl ls_um): output k (pin b<k>, top edge) at x = (k-1) l_s, so the column sits
#   below the RF core with each output under its TAR's base pin. Rows abut: their gnd and vdd
#   rails (Metal1) run through. No bus band: the 14 bus lines (na0..3, nb0..7, isel, vtrim) run on
#   Metal4 over the rows; each row reaches its lines with Via2 + Via3 stacks on its own Metal2
#   pin lines. steer_dummy at the column's left end (x < 0), steer_pre left of it (under the
#   line's lead): two gate rows around a Metal3 channel, the upper row level with the rows, the
#   lower one below them; its outputs go up to their Metal4 lines in the channel.
#   Size 604.2 x 19.9 um: the height is the predecoder's.

# Variables (set before sourcing; defaults in brackets):
#   glancel_pcells   PCell GDS with steer_r (rhigh 0.5/2)        [build/steer/pcells.gds]
#   glancel_outdir   where steer.gds is written                 [build/steer]
#   glancel_noquit   set: do not quit Magic at the end (the flow's wrapper quits)

set steer_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $steer_root spec design.tcl]

namespace eval stl {
    # the line section l_s (spec/design.tcl ls_um): output b<k> at x = (k-1) l_s
    variable ls [design::get ls_um]
    # device variants: name -> {gencell type, w per finger, l, nf}
    variable devs {
        P1 {sg13_hv_pmos 1.0 0.4 2}
        P2 {sg13_hv_pmos 0.5 8 1}
        P3 {sg13_hv_pmos 3.0 0.4 2}
        P4 {sg13_hv_pmos 0.5 0.4 2}
        N1 {sg13_hv_nmos 0.5 8 1}
        N2 {sg13_hv_nmos 0.5 0.45 2}
        N3 {sg13_hv_nmos 1.0 0.45 2}
        N4 {sg13_hv_nmos 1.5 0.45 2}
        N5 {sg13_hv_nmos 2.0 0.45 2}
    }
    # expected bounding boxes (Magic's view: NWell for pmos, Activ/poly for nmos) of the
    # generated variants (the kit generator of the tested kit);
    # a different generator fails here instead of producing a layout that LVS would reject
    variable bbox {
        P1 {0 0 3.1 2.24} P2 {0 0 9.92 1.74} P3 {0 0 3.1 4.24} P4 {0 0 3.1 1.74}
        N1 {0 0 8.68 1.24} N2 {0 0 1.96 1.24} N3 {0 0 1.96 1.74}
        N4 {0 0 1.96 2.24} N5 {0 0 1.96 2.74}
    }
}

# ------------------------------------------------------------------ painting helpers (um)
proc stl::r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc stl::pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# a Via1 (0.19) with Metal1 and Metal2 pads around it, centred at (x,y); dir h|v: the
# direction of the 0.05 endcaps
proc stl::v1 {x y {dir v} {mdir ""}} {
    # Magic's via1 area is the cut plus its minimum enclosure (0.2); Metal1 pad with the 0.05
    # endcaps along dir; Metal2 pad 0.26 x 0.56 along mdir (default dir; Metal2 area >= 0.144)
    if {$mdir eq ""} { set mdir $dir }
    if {$dir eq "v"} { set ex 0.105; set ey 0.145 } else { set ex 0.145; set ey 0.105 }
    if {$mdir eq "v"} { set mx 0.13; set my 0.28 } else { set mx 0.28; set my 0.13 }
    r metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    r metal2 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc stl::v2 {x y {dir v} {m3dir ""}} {
    # Metal2 pad along dir, Metal3 pad along m3dir (default dir), 0.26 x 0.56 each
    if {$m3dir eq ""} { set m3dir $dir }
    if {$dir eq "v"} { set mx 0.13; set my 0.28 } else { set mx 0.28; set my 0.13 }
    r metal2 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    if {$m3dir eq "v"} { set mx 0.13; set my 0.28 } else { set mx 0.28; set my 0.13 }
    r metal3 [expr {$x-$mx}] [expr {$y-$my}] [expr {$x+$mx}] [expr {$y+$my}]
    r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# A Metal2 stub from y0 to a Metal3 track at y: the stub ends 0.15 past the Via2 (its endcap),
# Metal3 pad along the track
proc stl::stubvia {x y y0} {
    set e [expr {$y0 > $y ? -0.15 : 0.15}]
    r metal2 [expr {$x-0.13}] [expr {min($y0,$y+$e)}] [expr {$x+0.13}] [expr {max($y0,$y+$e)}]
    r metal3 [expr {$x-0.28}] [expr {$y-0.13}] [expr {$x+0.28}] [expr {$y+0.13}]
    r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# horizontal / vertical wires of width w through two points
proc stl::hw {layer x1 x2 y {w 0.3}} {
    set h [expr {$w/2.0}]
    r $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc stl::vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w/2.0}]
    r $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}

# Place cell at (x,y): the child's origin lands on (x,y).
proc stl::place {cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

# ------------------------------------------------------------------ devices
proc stl::gen_devices {} {
    variable devs; variable bbox
    foreach {name d} $devs {
        lassign $d type w l nf
        load steer_d_$name -silent
        box 0 0 0 0
        magic::gencell sg13g2::$type d1 w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 \
            doports 0 viasrc 0 viadrn 0
        select top cell
        set u [units]
        units microns
        set bb [box values]
        units {*}$u
        set want [dict get $bbox $name]
        foreach a $bb b $want {
            if {abs($a-$b) > 0.002} { error "device steer_d_$name: generator bbox {$bb}, expected {$want} (kit generator changed?)" }
        }
        select clear
    }
}

# Terminal geometry of a device variant placed at (x,y) (its origin). Returns a dict:
#   col0 col1 [col2]: centre x of the source/drain Metal1 columns; ylo yhi: their extent;
#   gbot gtop: centre y of the gate strips (Metal1, 0.16 tall); gx1 gx2: the strips' x extent.
proc stl::term {name x y} {
    switch -- $name {
        P1 { set c {0.77 1.55 2.33}; set cy {0.69 1.55}; set g {0.40 1.84}; set gx {0.77 2.33} }
        P2 { set c {0.77 9.15};      set cy {0.69 1.05}; set g {0.40 1.34}; set gx {0.77 9.15} }
        P3 { set c {0.77 1.55 2.33}; set cy {0.69 3.55}; set g {0.40 3.84}; set gx {0.77 2.33} }
        P4 { set c {0.77 1.55 2.33}; set cy {0.69 1.05}; set g {0.40 1.34}; set gx {0.77 2.33} }
        N1 { set c {0.15 8.53};      set cy {0.44 0.80}; set g {0.15 1.09}; set gx {0.15 8.53} }
        N2 { set c {0.15 0.98 1.81}; set cy {0.44 0.80}; set g {0.15 1.09}; set gx {0.15 1.81} }
        N3 { set c {0.15 0.98 1.81}; set cy {0.44 1.30}; set g {0.15 1.59}; set gx {0.15 1.81} }
        N4 { set c {0.15 0.98 1.81}; set cy {0.44 1.80}; set g {0.15 2.09}; set gx {0.15 1.81} }
        N5 { set c {0.15 0.98 1.81}; set cy {0.44 2.30}; set g {0.15 2.59}; set gx {0.15 1.81} }
        default { error "unknown device $name" }
    }
    set d [dict create ylo [expr {$y+[lindex $cy 0]}] yhi [expr {$y+[lindex $cy 1]}] \
               gbot [expr {$y+[lindex $g 0]}] gtop [expr {$y+[lindex $g 1]}] \
               gx1 [expr {$x+[lindex $gx 0]}] gx2 [expr {$x+[lindex $gx 1]}]]
    set i 0
    foreach cx $c { dict set d col$i [expr {$x+$cx}]; incr i }
    return $d
}

# ------------------------------------------------------------------ vias on device terminals
# Via1 on a source/drain column (centre x, at y); Via1+Via2 stack (to Metal3) likewise.
proc stl::vcol {x y} { v1 $x $y v }
proc stl::vstack {x y {dir v} {m3dir ""}} { v1 $x $y v $dir; v2 $x $y $dir $m3dir }
# Via1 on a gate strip: centre strip y gy, side bot|top (the pad grows away from the device)
proc stl::vgate {x gy side} {
    set y [expr {$side eq "bot" ? $gy-0.025 : $gy+0.025}]
    v1 $x $y h v
    return $y
}

# ------------------------------------------------------------------ gate cells
# Static CMOS gate with n inputs (1: inverter, 2: NAND2, 3: NAND3) in a cell of height 6.6:
# gnd rail (Metal1 over a p-tap row) at the bottom, vdd rail (Metal1 over an n-tap row) at the
# top, NMOS series stack (devices left to right from the output) above the gnd rail, PMOS in
# parallel below the vdd rail. Pins: inputs and output as Metal2 lines ending at the top edge
# (the routing channel is above), vdd/gnd on the rails.
namespace eval stl {
    variable gH 6.6
    variable gyn 0.7
    variable gyp 3.35
    variable gpitch 2.36
}
proc stl::gate {cell n ndev pins} {
    variable gH; variable gyn; variable gyp; variable gpitch
    load $cell -silent
    set W [expr {1.4 + 1.96 + ($n-1)*$gpitch}]
    # rails, taps, well
    r hvpsd 0.2 0.1 [expr {$W-0.2}] 0.55
    r hvpsc 0.35 0.245 [expr {$W-0.35}] 0.405
    # the n-tap row stays 0.65 inside the cell (NWell enclosure of an HV tie 0.62, NW.e1)
    r metal1 0 0 $W 0.54
    r nwell 0 3.25 $W 6.55
    r hvnsd 0.65 5.5 [expr {$W-0.65}] 5.9
    r hvnsc 0.8 5.62 [expr {$W-0.8}] 5.78
    r metal1 0 5.5 $W 5.94
    set out [lindex $pins end]
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {0.7 + $k*$gpitch}]
        place steer_d_$ndev $xk $gyn
        place steer_d_P1 [expr {$xk-0.62}] $gyp
        set N [term $ndev $xk $gyn]
        set P [term P1 [expr {$xk-0.62}] $gyp]
        # input: gate bar from the NMOS top strip to the PMOS bottom strip, Via1, Metal2 up
        set xi [expr {$xk+0.4}]
        r metal1 [expr {$xi-0.1}] [expr {[dict get $N gtop]-0.08}] [expr {$xi+0.1}] [expr {[dict get $P gbot]+0.08}]
        set yi [expr {([dict get $N gtop]+[dict get $P gbot])/2.0}]
        v1 $xi $yi v
        vw metal2 $xi $yi [expr {$gH-0.1}] 0.2
        pin [lindex $pins $k] metal2 [expr {$xi-0.1}] [expr {$gH-0.3}] [expr {$xi+0.1}] $gH
        # PMOS: outer columns to vdd (Metal1 bars), middle column = out
        set c0 [dict get $P col0]; set c2 [dict get $P col2]
        set pl [dict get $P ylo]; set ph [dict get $P yhi]
        r metal1 [expr {$c0-0.37}] $pl [expr {$c0+0.13}] $ph
        r metal1 [expr {$c0-0.37}] $pl [expr {$c0-0.19}] 5.6
        r metal1 [expr {$c2-0.13}] $pl [expr {$c2+0.37}] $ph
        # between two devices the right bar runs on to the next device's left bar (both vdd)
        set rx2 [expr {$k < $n-1 ? $c2+$gpitch-1.56-0.19 : $c2+0.37}]
        r metal1 [expr {$c2+0.19}] $pl $rx2 5.6
        if {$k > 0} {
            # the NMOS stack node above this device: from the previous device's outer columns
            set prev [term $ndev [expr {$xk-$gpitch}] $gyn]
            set ty [expr {$k == 1 ? [dict get $N ylo]+0.31 : [dict get $N ylo]+1.06}]
            foreach c [list [dict get $prev col0] [dict get $prev col2] [dict get $N col1]] { vstack $c $ty }
            hw metal3 [dict get $prev col0] [dict get $N col1] $ty 0.3
        }
        if {$k == $n-1} {
            # last NMOS: outer columns to gnd
            set c0 [dict get $N col0]; set c2 [dict get $N col2]
            set nl [dict get $N ylo]; set nh [dict get $N yhi]
            if {$k == 0} {
                r metal1 [expr {$c0-0.37}] $nl [expr {$c0+0.13}] $nh
                r metal1 [expr {$c0-0.37}] 0.4 [expr {$c0-0.19}] $nh
            } else {
                # left column: the previous device's column is too close for a Metal1 bar
                v1 $c0 [expr {$nl+0.18}] v
                vw metal2 $c0 [expr {$nl+0.18}] 0.3 0.26
                v1 $c0 0.3 v
            }
            r metal1 [expr {$c2-0.13}] $nl [expr {$c2+0.37}] $nh
            r metal1 [expr {$c2+0.19}] 0.4 [expr {$c2+0.37}] $nh
        }
        if {$k == 0} {
            # output: NMOS middle column up to the PMOS middle column and on to the top edge
            set xo [expr {$xk+0.955}]
            set yno [expr {[dict get $N ylo]+0.18}]
            v1 [dict get $N col1] $yno v
            v1 [dict get $P col1] [expr {$pl+0.6}] v
            vw metal2 $xo $yno [expr {$gH-0.13}] 0.26
            pin $out metal2 [expr {$xo-0.13}] [expr {$gH-0.3}] [expr {$xo+0.13}] $gH
            set p0 [dict get $P col1]
        }
        if {$n > 1} {
            vstack [dict get $P col1] [expr {$pl+0.6}]
        }
    }
    if {$n > 1} {
        set pl [dict get $P ylo]
        hw metal3 $p0 [dict get $P col1] [expr {$pl+0.6}] 0.3
    }
    # rails as pins
    box 0 0 0 0
    pin gnd metal1 0 0 0.3 0.54
    pin vdd metal1 0 5.5 0.3 5.94
    select clear
    return $W
}

# ------------------------------------------------------------------ the row (one output)
# Width l_s, height 13.6. Bands (bottom to top): gnd rail + p-taps; NMOS band A (y 0.7): MNA
# (0.5/8), MT, MN1; NMOS band B (y 2.62): MNB (0.5/8), MDA, MDB; NWell from 4.15: PMOS band C
# (y 4.3): MP1 (0.5/8), MS (6u); PMOS band D (y 6.3): MPA, MPB; vdd rail + n-taps (8.45..8.9);
# the rhigh resistor above the well, pin out at the top edge (x = 14.15). Pins na, nb, vtrim,
# isel: Metal2 lines ending at the bottom edge (x 2.0, 5.05, 10.45, 10.95).
# Devices: mid = the nf = 2 device's middle column, outer = its two outer columns.
#   MNA c0 gnd c1 h | MNB c0 gnd c1 h | MT outer isel mid s | MN1 outer gnd mid g
#   MDA, MDB outer vtrim mid s | MP1 c0 vdd c1 g | MS outer isel mid s
#   MPA outer vdd mid m | MPB outer h mid m | R s -> out
namespace eval stl {
    variable rowH 13.6
    variable row_out_x 14.15
    variable row_pins {na 2.0 nb 5.05 vtrim 10.45 isel 10.95}
}
proc stl::slice_cell {variant} {
    variable ls; variable rowH
    set row [expr {$variant eq "row"}]
    load [expr {$row ? "steer_row" : "steer_dummy"}] -silent
    set W $ls
    # rails, taps, well
    r hvpsd 0.2 0.1 [expr {$W-0.2}] 0.55
    r hvpsc 0.35 0.245 [expr {$W-0.35}] 0.405
    r metal1 0 0 $W 0.54
    r nwell 0 4.15 $W 9.5
    r hvnsd 0.65 8.45 [expr {$W-0.65}] 8.85
    r hvnsc 0.8 8.57 [expr {$W-0.8}] 8.73
    r metal1 0 8.5 $W 8.9
    # devices
    place steer_d_N1 0.7 0.7;   set MNA [term N1 0.7 0.7]
    place steer_d_N2 10.8 0.7;  set MT  [term N2 10.8 0.7]
    place steer_d_N2 13.2 0.7;  set MN1 [term N2 13.2 0.7]
    set MNB [term N1 0.7 2.62]
    place steer_d_N2 10.8 2.62; set MDA [term N2 10.8 2.62]
    place steer_d_P2 0.08 4.3;  set MP1 [term P2 0.08 4.3]
    place steer_d_P3 12.58 4.3; set MS  [term P3 12.58 4.3]
    place steer_r 13.9 10.75
    if {$row} {
        place steer_d_N1 0.7 2.62
        place steer_d_N2 13.2 2.62; set MDB [term N2 13.2 2.62]
        place steer_d_P1 0.08 6.3;  set MPA [term P1 0.08 6.3]
        place steer_d_P1 3.5 6.3;   set MPB [term P1 3.5 6.3]
    } else {
        # the dummy: MPH (1 um) in MPA's place; the diode load MQ (3 x 1 um) above the well
        place steer_d_P4 0.08 6.3;  set MPA [term P4 0.08 6.3]
    }
    set yA [expr {[dict get $MT ylo]+0.18}]
    set yB [expr {[dict get $MDA ylo]+0.18}]

    # ---- gnd: MNA.c0, MNB.c0 (left bar, shared), MN1 outer (bars)
    set c [dict get $MNA col0]
    r metal1 [expr {$c-0.37}] [dict get $MNA ylo] [expr {$c+0.13}] [dict get $MNA yhi]
    if {$row} { r metal1 [expr {$c-0.37}] [dict get $MNB ylo] [expr {$c+0.13}] [dict get $MNB yhi] }
    r metal1 [expr {$c-0.37}] 0.4 [expr {$c-0.19}] [dict get [expr {$row ? $MNB : $MNA}] yhi]
    foreach k {col0 col2} s {-1 1} {
        set c [dict get $MN1 $k]
        r metal1 [expr {$c-0.13}] [dict get $MN1 ylo] [expr {$c+0.13}] [dict get $MN1 yhi]
        if {$s < 0} {
            r metal1 [expr {$c-0.37}] [dict get $MN1 ylo] [expr {$c+0.13}] [dict get $MN1 yhi]
            r metal1 [expr {$c-0.37}] 0.4 [expr {$c-0.19}] [dict get $MN1 yhi]
        } else {
            r metal1 [expr {$c-0.13}] [dict get $MN1 ylo] [expr {$c+0.37}] [dict get $MN1 yhi]
            r metal1 [expr {$c+0.19}] 0.4 [expr {$c+0.37}] [dict get $MN1 yhi]
        }
    }
    # ---- vdd: MP1.c0 and MPA.c0 (left bar, shared), MPA.c2 (right bar)
    set c [dict get $MP1 col0]
    r metal1 [expr {$c-0.37}] [dict get $MP1 ylo] [expr {$c+0.13}] [dict get $MP1 yhi]
    r metal1 [expr {$c-0.37}] [dict get $MPA ylo] [expr {$c+0.13}] [dict get $MPA yhi]
    r metal1 [expr {$c-0.37}] [dict get $MP1 ylo] [expr {$c-0.19}] 8.6
    set c [dict get $MPA col2]
    r metal1 [expr {$c-0.13}] [dict get $MPA ylo] [expr {$c+0.37}] [dict get $MPA yhi]
    r metal1 [expr {$c+0.19}] [dict get $MPA ylo] [expr {$c+0.37}] 8.6

    # ---- h: MNA.c1, MNB.c1 (right bar up to MP1's bottom gate strip), MT and MN1 gates (Metal1
    #      along band A's top strips), MPB outer (Metal2 from MP1's top strip), MP1 gate
    set c [dict get $MNA col1]
    r metal1 [expr {$c-0.13}] [dict get $MNA ylo] [expr {$c+0.37}] [dict get $MNA yhi]
    if {$row} { r metal1 [expr {$c-0.13}] [dict get $MNB ylo] [expr {$c+0.37}] [dict get $MNB yhi] }
    r metal1 [expr {$c+0.19}] [dict get $MNA ylo] [expr {$c+0.37}] [expr {[dict get $MP1 gbot]+0.08}]
    r metal1 $c [expr {[dict get $MP1 gbot]-0.08}] [expr {$c+0.37}] [expr {[dict get $MP1 gbot]+0.08}]
    set gt [dict get $MT gtop]
    r metal1 [expr {$c+0.19}] [expr {$gt-0.08}] [dict get $MN1 gx2] [expr {$gt+0.08}]
    if {$row} {
        foreach k {col0 col2} {
            set x [dict get $MPB $k]
            vgate $x [dict get $MP1 gtop] top
            vcol $x [expr {[dict get $MPB ylo]+0.3}]
            vw metal2 $x [dict get $MP1 gtop] [expr {[dict get $MPB ylo]+0.3}] 0.26
        }
        # ---- m: MPA.mid - MPB.mid (Metal3)
        set ym [expr {[dict get $MPA yhi]-0.4}]
        vstack [dict get $MPA col1] $ym h
        vstack [dict get $MPB col1] $ym h
        hw metal3 [dict get $MPA col1] [dict get $MPB col1] $ym 0.3
    } else {
        # MPH.mid = h: Metal2 down to MP1's top gate strip
        set x [dict get $MPA col1]
        vgate $x [dict get $MP1 gtop] top
        vcol $x [expr {[dict get $MPA ylo]+0.18}]
        vw metal2 $x [dict get $MP1 gtop] [expr {[dict get $MPA ylo]+0.18}] 0.26
    }

    # ---- na: pin line x 2.0 (MNA top strip, MPA bottom strip), Metal3 track y 2.15 to MDA's
    #      bottom gate strip
    set xna [expr {$row ? 2.0 : 2.3}]
    vgate $xna [dict get $MNA gtop] top
    set ya [vgate $xna [dict get $MPA gbot] bot]
    vw metal2 $xna 0.0 $ya 0.26
    v2 $xna 2.15 h
    hw metal3 $xna 12.35 2.15 0.3
    v2 12.35 2.15 v h
    set yg [vgate 12.35 [dict get $MDA gbot] bot]
    vw metal2 12.35 2.15 $yg 0.26
    # ---- nb: pin line x 5.05 (MNB top strip, MPB bottom strip), track y 2.7 to MDB's bottom
    #      gate strip
    if {$row} {
        set xnb 5.05
        vgate $xnb [dict get $MNB gtop] top
        set yb [vgate $xnb [dict get $MPB gbot] bot]
        vw metal2 $xnb 0.0 $yb 0.26
        v2 $xnb 2.7 h
        hw metal3 $xnb 13.68 2.7 0.3
        v2 13.68 2.7 v h
        vgate 13.68 [dict get $MDB gbot] bot
    }

    # ---- s: MT.mid - MDA.mid (Metal2 x 11.78), MDA.mid - MDB.mid (Metal3 y yB),
    #      MDB.mid - MS.mid - R (Metal2 x 14.15)
    vcol [dict get $MT col1] $yA
    vstack [dict get $MDA col1] $yB v h
    vw metal2 [dict get $MT col1] $yA $yB 0.26
    if {$row} {
        vstack [dict get $MDB col1] $yB v h
    } else {
        v2 14.15 $yB v h
    }
    hw metal3 [dict get $MDA col1] 14.15 $yB 0.3
    set ysm [expr {[dict get $MS ylo]+1.2}]
    vcol [dict get $MS col1] $ysm
    set rb_y [expr {10.75-0.28}]
    v1 14.15 $rb_y h v
    vw metal2 14.15 $yB $rb_y 0.26

    # ---- isel: MT outer (Metal3 strap in band A), Metal2 x 10.95 from the bottom edge up to the
    #      Metal3 strap y 4.25, down to Metal2 at MS outer
    vstack [dict get $MT col0] $yA v h
    vstack [dict get $MT col2] $yA v h
    hw metal3 [dict get $MT col0] [dict get $MT col2] $yA 0.3
    vw metal2 [dict get $MT col0] 0.0 4.25 0.26
    v2 [dict get $MT col0] 4.25 v
    set ysi [expr {[dict get $MS ylo]+0.5}]
    foreach x [list [dict get $MS col0] [dict get $MS col2]] {
        v2 $x 4.25 v h
        vcol $x $ysi
        vw metal2 $x 4.25 $ysi 0.26
    }
    hw metal3 [dict get $MT col0] [dict get $MS col2] 4.25 0.3

    # ---- vtrim: MDA outer, MDB outer (Metal1 bars and a Metal1 line y 4.25), Metal2 x 10.45 down
    set l [dict get $MDA ylo]; set h [dict get $MDA yhi]
    set a0 [dict get $MDA col0]; set a2 [dict get $MDA col2]
    r metal1 [expr {$a0-0.37}] $l [expr {$a0+0.13}] $h
    r metal1 [expr {$a0-0.37}] $l [expr {$a0-0.19}] 4.35
    if {$row} {
        set b0 [dict get $MDB col0]; set b2 [dict get $MDB col2]
        r metal1 [expr {$a2-0.13}] $l [expr {$b0+0.13}] $h
        r metal1 [expr {$a2+0.19}] $l [expr {$b0-0.19}] 4.35
        r metal1 [expr {$b2-0.13}] $l [expr {$b2+0.37}] $h
        r metal1 [expr {$b2+0.19}] $l [expr {$b2+0.37}] 4.35
        set xe [expr {$b2+0.37}]
    } else {
        r metal1 [expr {$a2-0.13}] $l [expr {$a2+0.37}] $h
        r metal1 [expr {$a2+0.19}] $l [expr {$a2+0.37}] 4.35
        set xe [expr {$a2+0.37}]
    }
    r metal1 10.3 4.15 $xe 4.35
    v1 10.45 4.25 h v
    vw metal2 10.45 0.0 4.25 0.26

    # ---- g: MN1.mid (Metal3 y 0.7 to x 9.9), Metal2 x 9.9 up, MP1.c1 (Metal2 y 5.17),
    #      Metal3 y 6.3 to x 13.5, Metal2 up to MS's top gate strip
    vstack [dict get $MN1 col1] $yA
    vw metal3 [dict get $MN1 col1] 0.7 $yA 0.3
    hw metal3 9.9 [dict get $MN1 col1] 0.7 0.3
    v2 9.9 0.7 v
    set yp1 [expr {[dict get $MP1 ylo]+0.18}]
    vcol [dict get $MP1 col1] $yp1
    hw metal2 [dict get $MP1 col1] 9.9 $yp1 0.26
    vw metal2 9.9 0.7 6.3 0.26
    v2 9.9 6.3 h
    hw metal3 9.9 13.5 6.3 0.3
    v2 13.5 6.3 h
    set yg [vgate 13.5 [dict get $MS gtop] top]
    vw metal2 13.5 6.3 $yg 0.26

    set rt_y [expr {10.75+2.28}]
    if {$row} {
        # ---- out: the resistor's top terminal, Metal2 to the top edge
        v1 14.15 $rt_y h v
        vw metal2 14.15 $rt_y $rowH 0.26
        pin out metal2 14.02 [expr {$rowH-0.3}] 14.28 $rowH
        set pins {na 2.0 nb 5.05 vtrim 10.45 isel 10.95}
    } else {
        # ---- bd: the resistor's top terminal to the diode-connected MQ (3 x 1 um, gates and
        #      middle columns bd, outer columns to a local gnd rail above them, which Metal2
        #      x 0.25 joins to the bottom rail)
        set yq 10.5
        r hvpsd 0.2 11.85 11.6 12.3
        r hvpsc 0.35 11.995 11.45 12.155
        r metal1 0 11.9 11.8 12.5
        set mids {}
        foreach i {0 1 2} {
            set xq [expr {0.7 + $i*2.36}]
            place steer_d_N2 $xq $yq
            set Q [term N2 $xq $yq]
            lappend mids [dict get $Q col1]
            foreach k {col0 col2} s {-1 1} {
                set c [dict get $Q $k]
                if {$s < 0} {
                    r metal1 [expr {$c-0.37}] [dict get $Q ylo] [expr {$c+0.13}] [dict get $Q yhi]
                    r metal1 [expr {$c-0.37}] [dict get $Q ylo] [expr {$c-0.19}] 11.95
                } else {
                    r metal1 [expr {$c-0.13}] [dict get $Q ylo] [expr {$c+0.37}] [dict get $Q yhi]
                    r metal1 [expr {$c+0.19}] [dict get $Q ylo] [expr {$c+0.37}] 11.95
                }
            }
            # gate strips (bottom) joined along the row
            r metal1 [dict get $Q gx1] [expr {[dict get $Q gbot]-0.08}] [expr {[dict get $Q gx2]+0.75}] [expr {[dict get $Q gbot]+0.08}]
        }
        set ym [expr {$yq+0.62}]
        foreach x $mids { vstack $x $ym v h }
        hw metal3 [lindex $mids 0] 14.15 $ym 0.3
        # gate to drain: a via on the joined strips, Metal2 up to the middle columns' strap
        set xg [expr {[lindex $mids 2]+0.5}]
        set yg [vgate $xg [expr {$yq+0.15}] bot]
        vw metal2 $xg $yg $ym 0.26
        v2 $xg $ym v h
        # the resistor's top terminal: Via1 + Via2, Metal3 down to the strap
        vstack 14.15 $rt_y v v
        vw metal3 14.15 $ym $rt_y 0.3
        v1 0.25 0.27 v
        v1 0.25 12.2 v
        vw metal2 0.25 0.27 12.2 0.26
        set pins {act 2.3 vtrim 10.45 isel 10.95}
    }

    # ---- pins
    foreach {p x} $pins {
        pin $p metal2 [expr {$x-0.13}] 0 [expr {$x+0.13}] 0.3
    }
    pin gnd metal1 0 0 0.3 0.54
    pin vdd metal1 0 8.5 0.3 8.9
    select clear
}

# ------------------------------------------------------------------ bus lines and predecoder
# One frame for everything: y = 0 is the rows' bottom edge, rowH their top edge (the column's
# top edge, where the outputs are). No bus band below the rows: the bus lines run on Metal4 over
# the rows, in slots y = 0.4 + 0.42 k (k = 0..15; Metal4 0.2 wide, pitch 0.42). Each row reaches
# its four lines with a Via2 + Via3 stack (Metal3 pad 0.74 x 0.2) on its own Metal2 pin lines
# (na x 2.0, nb 5.05, vtrim 10.45, isel 10.95): the slots are where those points are free in
# Metal3 inside the row (vtrim only at k = 7, isel at k = 9 on its own strap; nb not at k = 4, 5,
# where its pad would meet the row's na strap at y 2.0..2.3).
namespace eval stl {
    variable pitch 0.42
    variable slot {vtrim 7 isel 9}
    variable slots_nb {0 1 2 3 6 8 10 11 12 13 14 15}
    variable slots_na {4 5 0 1 2 3 6 8 10 11 12 13 14 15}
    # Via2s of the rows' pin lines onto their own Metal3 straps (y; the dummy's act as na)
    variable row_vias {na {2.15} nb {2.7} vtrim {} isel {1.32 4.25}}
    variable outs {na0 na1 na2 na3 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7}
    variable ext {bit0 bit1 bit2 bit3 bit4 bit5 en}
    # predecoder: the lower gate row (pins up) has its top edge at yLt, the upper row (flipped,
    # pins down) spans rowH - gH .. rowH; between them and over the gates' upper parts a Metal3
    # channel, tracks at the slot grid y(k), kmin..kmax (kept 0.21 from the gates' own Metal3,
    # which ends 4.92 from a gate's rail edge)
    variable yLt 0.6
}
proc stl::sy {k} { variable pitch; expr {0.4 + $pitch*$k} }

# Gate instances of steer_pre: name cell inputs output (schematic order)
namespace eval stl {
    variable pre_lower {
        XI0 steer_inv {bit0} c0   XI1 steer_inv {bit1} c1   XI2 steer_inv {bit2} c2
        XI3 steer_inv {bit3} c3   XI4 steer_inv {bit4} c4
        XT0 steer_inv {c0} t0     XT1 steer_inv {c1} t1     XT2 steer_inv {c2} t2
        XT3 steer_inv {c3} t3     XT4 steer_inv {c4} t4
        XIE steer_inv {actn} act
        XGA0 steer_nand3 {c0 c1 act} na0  XGA1 steer_nand3 {t0 c1 act} na1
        XGA2 steer_nand3 {c0 t1 act} na2  XGA3 steer_nand3 {t0 t1 act} na3
    }
    variable pre_upper {
        XGE steer_nand2 {en bit5} actn
        XGB0 steer_nand3 {c2 c3 c4} nb0  XGB1 steer_nand3 {t2 c3 c4} nb1
        XGB2 steer_nand3 {c2 t3 c4} nb2  XGB3 steer_nand3 {t2 t3 c4} nb3
        XGB4 steer_nand3 {c2 c3 t4} nb4  XGB5 steer_nand3 {t2 c3 t4} nb5
        XGB6 steer_nand3 {c2 t3 t4} nb6  XGB7 steer_nand3 {t2 t3 t4} nb7
    }
    variable gwidth {steer_inv 3.36 steer_nand2 5.72 steer_nand3 8.08}
}
# pin x offsets inside a gate cell: inputs at 1.1 + 2.36 k, output at 1.655
proc stl::gate_pins {cell x ins out} {
    set p {}
    set k 0
    foreach n $ins { lappend p $n [expr {$x + 1.1 + 2.36*$k}]; incr k }
    lappend p $out [expr {$x + 1.655}]
    return $p
}
proc stl::row_pins {gates x0} {
    variable gwidth
    set x $x0; set p {}
    foreach {nm cell ins out} $gates {
        lappend p {*}[gate_pins $cell $x $ins $out]
        set x [expr {$x + [dict get $gwidth $cell]}]
    }
    return [list $p $x]
}

# Channel router. lpins/upins: {net x ...} of the lower / upper gate row; W: the cell's width.
# Every pin reaches its net's track with a Metal2 stub (lower pins up from yLt, upper pins down
# from rowH - gH; a track over the pin's own gate is reached on the pin line itself) and a Via2
# with a Metal3 pad 0.74 x 0.2. Outputs na/nb take a slot of their group and go on on Metal4
# (Via3 on the pad); the other nets run on Metal3 from their leftmost to their rightmost pin
# (inputs from the left edge, act to the right edge). Checks while assigning (greedy, nets in
# order of their left end): Metal3 0.21 apart on a track; facing stubs of the two rows closer
# than 0.47 in x keep 0.21 apart in y. Returns net -> track, or "" when it gets stuck.
proc stl::route {lpins upins W} {
    variable gH; variable rowH; variable yLt; variable outs; variable ext
    variable slots_na; variable slots_nb; variable kmin; variable kmax
    set yUb [expr {$rowH - $gH}]
    set nets [dict create]
    foreach {n x} $lpins { dict lappend nets $n [list $x low] }
    foreach {n x} $upins { dict lappend nets $n [list $x up] }
    set order {}
    dict for {n ps} $nets {
        set xs [lmap p $ps {lindex $p 0}]
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        if {$n in $ext} { set x1 -0.37 }
        if {$n eq "act"} { set x2 [expr {$W + 0.37}] }
        lappend order [list $n $x1 $x2]
    }
    set occ [dict create]; set track [dict create]; set used {}
    set stubs {}
    foreach it [lsort -real -index 1 $order] {
        lassign $it n x1 x2
        set ps [dict get $nets $n]
        set sides [lsort -unique [lmap p $ps {lindex $p 1}]]
        if {$n in $outs} {
            set cand [lmap k [expr {[string index $n 1] eq "a" ? $slots_na : $slots_nb}] { if {$k in $used} continue; set k }]
        } elseif {$n eq "act"} {
            set cand {}; for {set k 0} {$k <= 15} {incr k} { lappend cand $k }
        } elseif {$sides eq "low"} {
            set cand {}; for {set k $kmin} {$k <= 15} {incr k} { lappend cand $k }
        } elseif {$sides eq "up"} {
            set cand {}; for {set k $kmax} {$k >= 0} {incr k -1} { lappend cand $k }
        } else {
            set cand {}; for {set k 0} {$k <= 15} {incr k} { lappend cand $k }
        }
        set got ""
        foreach k $cand {
            set y [sy $k]
            # Metal3 on the track
            set free 1
            if {[dict exists $occ $k]} {
                foreach iv [dict get $occ $k] {
                    lassign $iv a b
                    if {!($x2 + 0.37 + 0.21 <= $a - 0.37 || $b + 0.37 + 0.21 <= $x1 - 0.37)} { set free 0; break }
                }
            }
            if {!$free} continue
            # stubs of this net against the other row's stubs placed so far
            set mine {}
            foreach p $ps {
                lassign $p x side
                if {$side eq "low"} {
                    lappend mine [list $x low [expr {max($yLt, $y+0.15)}]]
                } else {
                    lappend mine [list $x up [expr {min($yUb, $y-0.15)}]]
                }
            }
            foreach s $mine {
                lassign $s xa sa ea
                foreach t $stubs {
                    lassign $t xb sb eb
                    if {$sa eq $sb || abs($xa-$xb) >= 0.47} continue
                    set gap [expr {$sa eq "low" ? $eb - $ea : $ea - $eb}]
                    if {$gap < 0.21} { set free 0; break }
                }
                if {!$free} break
            }
            if {!$free} continue
            set got $k
            break
        }
        if {$got eq ""} { return "" }
        if {$n in $outs} {
            lappend used $got
            dict lappend occ $got [list [tcl::mathfunc::min {*}[lmap p $ps {lindex $p 0}]] [tcl::mathfunc::max {*}[lmap p $ps {lindex $p 0}]]]
        } else {
            dict lappend occ $got [list $x1 $x2]
        }
        lappend stubs {*}$mine
        dict set track $n $got
    }
    return $track
}

# Via2 + Metal3 pad (0.74 x 0.2, along x) at (x,y); with m4 also Via3 (onto a Metal4 line there)
proc stl::pad3 {x y {m4 0}} {
    r metal3 [expr {$x-0.37}] [expr {$y-0.1}] [expr {$x+0.37}] [expr {$y+0.1}]
    r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    if {$m4} { r via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
}

# Landing on a row's (or the dummy's) Metal2 pin line at x, slot y: Via2 + Metal3 pad (+ Via3
# with m4). vys: where the line has Via2s of its own onto its Metal3 strap (row_vias): a slot
# closer than 0.45 to one of them lands on that strap instead (the pad joined to it, Via3 only).
proc stl::land {x y vys m4} {
    foreach yv $vys {
        if {abs($y-$yv) < 0.45} {
            r metal3 [expr {$x-0.37}] [expr {min($y-0.1, $yv-0.15)}] [expr {$x+0.37}] [expr {max($y+0.1, $yv+0.15)}]
            if {$m4} { r via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
            return
        }
    }
    pad3 $x $y $m4
}

# The predecoder cell steer_pre, in the rows' frame. Returns its width.
proc stl::pre_cell {} {
    variable pre_lower; variable pre_upper; variable gwidth; variable gH; variable rowH
    variable yLt; variable outs; variable ext; variable kmin; variable kmax; variable slot
    # the channel's track range from the gates' Metal3 (4.92 from the rail edge)
    set yUb [expr {$rowH - $gH}]
    set kmin [expr {int(ceil(($yLt - $gH + 4.92 + 0.21 + 0.1 - 0.4)/0.42 - 1e-9))}]
    set kmax [expr {int(floor(($yUb + $gH - 4.92 - 0.21 - 0.1 - 0.4)/0.42 + 1e-9))}]
    load steer_pre -silent
    lassign [row_pins $pre_lower 0.5] lpins lend
    # the upper row's offset: the first (of the narrowest) for which the router gets through
    set best ""
    for {set u 0.5} {$u < 6.0} {set u [expr {$u+0.05}]} {
        lassign [row_pins $pre_upper $u] up uend
        set W [expr {max($lend, $uend) + 2.6}]
        set track [route $lpins $up $W]
        if {$track ne ""} { set best $u; break }
    }
    if {$best eq ""} { error "steer_pre: the channel router found no offset of the upper gate row" }
    lassign [row_pins $pre_upper $best] upins uend
    set ylo [expr {$yLt - $gH}]
    set x 0.5
    foreach {nm cell ins out} $pre_lower {
        place $cell $x $ylo
        set x [expr {$x + [dict get $gwidth $cell]}]
    }
    set x $best
    foreach {nm cell ins out} $pre_upper {
        place $cell $x $rowH v
        set x [expr {$x + [dict get $gwidth $cell]}]
    }
    set rowend [expr {max($lend, $uend)}]
    set xv [expr {$rowend + 0.6}]
    set xg [expr {$rowend + 1.8}]
    set W [expr {$rowend + 2.6}]
    # rails: lower row gnd (ylo..+0.54) and vdd (ylo+5.5..5.94) from the left edge; upper row
    # (flipped) vdd (rowH-5.94..-5.5) and gnd (rowH-0.54..rowH); Metal2 straps at xv (vdd) and
    # xg (gnd) join them and the dummy's rails (gnd y 0..0.54, vdd 8.5..8.9)
    r metal1 0 $ylo [expr {$xg+0.3}] [expr {$ylo+0.54}]
    r metal1 0 [expr {$ylo+5.5}] [expr {$xv+0.3}] [expr {$ylo+5.94}]
    r metal1 $best [expr {$rowH-5.94}] [expr {$xv+0.3}] [expr {$rowH-5.5}]
    r metal1 $best [expr {$rowH-0.54}] [expr {$xg+0.3}] $rowH
    set yv [list [expr {$ylo+5.72}] [expr {$rowH-5.72}] 8.7]
    set yg [list [expr {$ylo+0.27}] [expr {$rowH-0.27}] 0.27]
    foreach y $yv { v1 $xv $y v }
    foreach y $yg { v1 $xg $y v }
    vw metal2 $xv [tcl::mathfunc::min {*}$yv] [tcl::mathfunc::max {*}$yv] 0.26
    vw metal2 $xg [tcl::mathfunc::min {*}$yg] [tcl::mathfunc::max {*}$yg] 0.26
    r metal1 [expr {$xg-0.3}] 0 $W 0.54
    r metal1 [expr {$xv-0.3}] 8.5 $W 8.9

    set track [route $lpins $upins $W]
    set nets [dict create]
    foreach {n x} $lpins { dict lappend nets $n [list $x low] }
    foreach {n x} $upins { dict lappend nets $n [list $x up] }
    dict for {n ps} $nets {
        set y [sy [dict get $track $n]]
        set xs [lmap p $ps {lindex $p 0}]
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        foreach p $ps {
            lassign $p x side
            # the stub: Metal2 0.2 wide over the pin line (Via2 enclosure 0.005)
            set w 0.2
            if {$side eq "low" && $y+0.15 > $yLt} {
                r metal2 [expr {$x-$w/2}] [expr {$yLt-0.1}] [expr {$x+$w/2}] [expr {$y+0.15}]
            }
            if {$side eq "up" && $y-0.15 < $yUb} {
                r metal2 [expr {$x-$w/2}] [expr {$y-0.15}] [expr {$x+$w/2}] [expr {$yUb+0.1}]
            }
            pad3 $x $y [expr {$n in $outs}]
        }
        if {$n in $outs} {
            r metal4 [expr {$x1-0.15}] [expr {$y-0.1}] $W [expr {$y+0.1}]
            pin $n metal4 [expr {$W-0.3}] [expr {$y-0.1}] $W [expr {$y+0.1}]
            continue
        }
        if {$n in $ext} { set x1 0.0 }
        if {$n eq "act"} { set x2 $W }
        r metal3 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}]
        if {$n in $ext} { pin $n metal3 0.0 [expr {$y-0.1}] 0.3 [expr {$y+0.1}] }
        if {$n eq "act"} { pin act metal3 [expr {$W-0.3}] [expr {$y-0.1}] $W [expr {$y+0.1}] }
    }
    pin gnd metal1 [expr {$W-0.3}] 0 $W 0.54
    pin vdd metal1 [expr {$W-0.3}] 8.5 $W 8.9
    select clear
    variable pre_tracks $track
    variable pre_upper_x $best
    return $W
}

# ------------------------------------------------------------------ the top cell
# x = 0 is output 1 (TAR cell 1's base, node 1 of the line): output k at x = (k-1) l_s. The
# dummy and the predecoder sit left of row 1 (under the line's lead).
proc stl::top_cell {} {
    variable ls; variable row_out_x; variable rowH; variable pre_tracks; variable slot
    variable row_pins; variable row_vias
    load steer -silent
    set X1 [expr {-$row_out_x}]
    set Xd [expr {$X1 - $ls}]
    set Wp [pre_cell]
    load steer -silent
    set Xp [expr {$Xd - $Wp}]
    place steer_pre $Xp 0
    place steer_dummy $Xd 0
    for {set k 1} {$k <= 32} {incr k} { place steer_row [expr {$X1 + ($k-1)*$ls}] 0 }
    set Xe [expr {$X1 + 32*$ls}]
    # bus lines (Metal4): isel and vtrim over the whole column (pins at the left edge, the
    # bias core's end open too), na/nb from the predecoder to the last row that takes them
    foreach n {isel vtrim} {
        set y [sy [dict get $slot $n]]
        r metal4 $Xp [expr {$y-0.1}] $Xe [expr {$y+0.1}]
        pin $n metal4 $Xp [expr {$y-0.1}] [expr {$Xp+0.3}] [expr {$y+0.1}]
    }
    set lastx [dict create]
    for {set k 1} {$k <= 32} {incr k} {
        set X [expr {$X1 + ($k-1)*$ls}]
        set i [expr {($k-1) % 4}]; set j [expr {($k-1) / 4}]
        foreach {p x} $row_pins {
            switch -- $p { na { set n na$i } nb { set n nb$j } default { set n $p } }
            set t [expr {[dict exists $slot $n] ? [dict get $slot $n] : [dict get $pre_tracks $n]}]
            land [expr {$X+$x}] [sy $t] [dict get $row_vias $p] 1
            dict set lastx $n [expr {$X+$x}]
        }
        # the output pin b<k> on the row's out pin
        set xo [expr {$X+$row_out_x}]
        pin b$k metal2 [expr {$xo-0.13}] [expr {$rowH-0.3}] [expr {$xo+0.13}] $rowH
    }
    foreach n {na0 na1 na2 na3 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7} {
        set y [sy [dict get $pre_tracks $n]]
        r metal4 [expr {$Xd-0.3}] [expr {$y-0.1}] [expr {[dict get $lastx $n]+0.15}] [expr {$y+0.1}]
    }
    # the dummy: isel, vtrim from the bus; act on Metal3 from the predecoder's edge
    land [expr {$Xd+10.45}] [sy [dict get $slot vtrim]] [dict get $row_vias vtrim] 1
    land [expr {$Xd+10.95}] [sy [dict get $slot isel]] [dict get $row_vias isel] 1
    set ya [sy [dict get $pre_tracks act]]
    r metal3 [expr {$Xd-0.3}] [expr {$ya-0.1}] [expr {$Xd+2.3}] [expr {$ya+0.1}]
    land [expr {$Xd+2.3}] $ya [dict get $row_vias na] 0
    # inputs at the predecoder's left edge; vdd and gnd on its lower gate row's rails (left edge;
    # gnd is the bottom edge too)
    foreach n {bit0 bit1 bit2 bit3 bit4 bit5 en} {
        set y [sy [dict get $pre_tracks $n]]
        pin $n metal3 $Xp [expr {$y-0.1}] [expr {$Xp+0.3}] [expr {$y+0.1}]
    }
    variable gH; variable yLt
    set ylo [expr {$yLt - $gH}]
    pin gnd metal1 $Xp $ylo [expr {$Xp+0.3}] [expr {$ylo+0.54}]
    pin vdd metal1 $Xp [expr {$ylo+5.5}] [expr {$Xp+0.3}] [expr {$ylo+5.94}]
    select clear
    return [list $Xp $Xe]
}

# ------------------------------------------------------------------ build
proc stl::build {pcells outdir} {
    if {![file exists $pcells]} { error "missing PCell GDS $pcells" }
    gds readonly true
    gds read $pcells
    gen_devices
    gate steer_inv 1 N2 {a y}
    gate steer_nand2 2 N3 {a b y}
    gate steer_nand3 3 N4 {a b c y}
    slice_cell row
    slice_cell dummy
    set ext [top_cell]
    load steer
    file mkdir $outdir
    gds write [file join $outdir steer.gds]
    puts "steer: wrote [file join $outdir steer.gds] (x from [lindex $ext 0] to [lindex $ext 1])"
}

if {![info exists glancel_pcells]} { set glancel_pcells build/steer/pcells.gds }
if {![info exists glancel_outdir]} { set glancel_outdir build/steer }
if {![info exists glancel_nobuild]} {
    stl::build $glancel_pcells $glancel_outdir
    if {![info exists glancel_noquit]} { quit -noprompt }
}
