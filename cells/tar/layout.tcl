# Glancel TAR unit cell layout: Magic Tcl script (see cells/tar/notes.md).
#
# Draws cell `tar_unit` (schematic: cells/tar/tar.spice, subckt tar_unit):
#   Q1  npn13G2 Nx=2, reverse saturated: emitter = rf, collector and substrate = gnd, base = b
#   RB1 rhigh w=0.5u l=4u   b  -> bm
#   RB2 rhigh w=0.5u l=30u  bm -> vtrim
# The devices are the kit's own layouts: KLayout PCells SG13_dev/npn13G2 (Nx=2) and
# SG13_dev/rhigh, generated at build time by tools/layout/gen_pcells.py into a build-folder
# GDS (cells tar_q1, tar_rb1, tar_rb2) and read here read-only. The HBT stays unrotated.
# Everything else (ring contacts, wiring, the emitter via stack Metal2..TopMetal2, pins) is
# painted here.
#
# Variables (set them before sourcing; defaults in brackets):
#   glancel_pcells   the PCell GDS                       [build/layout/pcells.gds]
#   glancel_outdir   where tar_unit.gds is written       [build/layout]
#   glancel_write    1: write tar_unit.gds (0 when cells/rfcore/layout.tcl sources this) [1]
#   glancel_noquit   set: do not quit Magic at the end (the flow's wrapper quits)
#
# Local frame: origin = first emitter of the HBT (the line node sits at x = 0).
# Geometry constants are exported in namespace tarlay for cells/rfcore/layout.tcl.

namespace eval tarlay {
    # --- placement of the kit devices (um) ---
    # R1 and R2 are the rhigh PCells rotated by Magic "90" (GDS r270): the PCell's
    # y axis becomes +x, the resistor body lies at y in [oy-0.5, oy].
    variable r1_ox 0.28
    variable r1_oy -3.90
    variable r2_ox 4.84
    variable r2_oy -6.40
    # R2 track pitch: neighbouring units sit dy apart in rfcore so that their R2s (31.2 um,
    # longer than the pitch l_s) run in two tracks; EXTBlock space 0.31 (EXTB.b) sets
    # dy >= 0.9 + 0.31 and r2_oy <= r1_oy - 0.7 - 0.31 - dy - 0.2. The band y in [r2_oy-dy-0.7,
    # r2_oy+dy+0.2] holds only R2s (own and neighbours') and vertical crossings.
    variable dy 1.25
    # pins at the cell's bottom edge (y = ybot): b (Metal2), gnd (Metal2), vtrim (Metal1)
    variable ybot -8.70
    variable b_x 0.0
    variable gnd_x -2.90
    variable vtrim_x 35.12
    # TopMetal2 landing pad of the emitter stack (rf pin), centre (0,0), 2.0 x 2.0
    variable pad_half 1.0
    # the line's lower edge must stay above this y (no ground metal under the line)
    variable gnd_top 1.46
}

proc tarlay::r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tarlay::pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# Place a read-only cell with its origin at (x,y) um, orientation orient (Magic degrees).
proc tarlay::place {cell orient x y} {
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

# The emitter via stack Metal2 -> TopMetal2 centred at (x,y).
proc tarlay::stack_m2_tm2 {x y} {
    # TopVia1 needs 0.42 TopMetal1 enclosure: a small via5 area (one cut) inside the
    # 1.9 um TopMetal1 pad that TopVia2 (0.9 um, enclosure 0.5) needs.
    foreach {layer h} {via2 0.25 via3 0.25 via4 0.25 metal6 0.95 via5 0.63 via6 0.95} {
        r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}

proc tarlay::draw {} {
    variable r1_ox; variable r1_oy; variable r2_ox; variable r2_oy
    variable ybot; variable b_x; variable gnd_x; variable vtrim_x; variable pad_half

    load tar_unit -silent
    select top cell
    # ---- devices (kit layouts, read-only) ----
    place tar_q1 0 0 0
    place tar_rb1 90 $r1_ox $r1_oy
    place tar_rb2 90 $r2_ox $r2_oy

    # ---- substrate ring of the HBT PCell (Activ x -3.15..-2.65 left, 4.50..5.00 right):
    #      contacts and Metal1 on the two sides, only below the collector's top (y <= 1.46),
    #      so nothing grounded reaches under the line above y = 2.0
    r psc -3.05 -2.90 -2.75 1.40
    r psc 4.60 -2.90 4.90 1.40
    r metal1 -3.08 -2.93 -2.72 1.46
    r metal1 4.57 -2.93 4.93 1.46
    # collector (upper Metal1 strip, y 1.02..1.46) to both ring sides
    r metal1 -3.08 1.02 -0.90 1.46
    r metal1 2.70 1.02 4.93 1.46

    # ---- base: Metal1 down from the base strip (y -1.26..-1.02) through the ring's bottom
    #      (no contacts there) to R1's left terminal
    r metal1 -0.15 -4.38 0.15 -1.02
    # b pin: Metal2 from a via on the base wire down to the bottom edge
    r via1 -0.15 -3.80 0.15 -3.50
    r metal2 [expr {$b_x-0.15}] $ybot [expr {$b_x+0.15}] -3.50

    # ---- bm: R1 right terminal (x 4.43..4.69) down to R2 left terminal (same x)
    r metal1 4.43 [expr {$r2_oy-0.48}] 4.69 [expr {$r1_oy-0.02}]

    # ---- vtrim: R2 right terminal (x 34.99..35.25) down to the bottom edge
    r metal1 [expr {$vtrim_x-0.13}] $ybot [expr {$vtrim_x+0.13}] [expr {$r2_oy-0.02}]

    # ---- gnd: left ring Metal1 -> via1 -> Metal2 down to the bottom edge
    r metal1 -3.08 -3.60 -2.72 -2.93
    r via1 -3.05 -3.55 -2.75 -3.25
    r metal2 [expr {$gnd_x-0.15}] $ybot [expr {$gnd_x+0.15}] -3.25

    # ---- emitter via stack Metal2 -> TopMetal2 on the first emitter, TM2 pad = rf
    stack_m2_tm2 0 0

    # ---- pins
    pin rf metal7 -$pad_half -$pad_half $pad_half $pad_half
    pin b metal2 [expr {$b_x-0.15}] $ybot [expr {$b_x+0.15}] [expr {$ybot+0.3}]
    pin vtrim metal1 [expr {$vtrim_x-0.13}] $ybot [expr {$vtrim_x+0.13}] [expr {$ybot+0.3}]
    pin gnd metal2 [expr {$gnd_x-0.15}] $ybot [expr {$gnd_x+0.15}] [expr {$ybot+0.3}]
    select clear
}

# Read the kit device layouts (once per Magic session).
proc tarlay::read_pcells {gds} {
    if {![file exists $gds]} { error "missing PCell GDS $gds (run make layout)" }
    gds readonly true
    gds read $gds
}

if {![info exists glancel_pcells]} { set glancel_pcells build/layout/pcells.gds }
if {![info exists glancel_outdir]} { set glancel_outdir build/layout }
if {![info exists glancel_write]} { set glancel_write 1 }

tarlay::read_pcells $glancel_pcells
tarlay::draw
if {$glancel_write} {
    load tar_unit
    file mkdir $glancel_outdir
    gds write [file join $glancel_outdir tar_unit.gds]
    puts "tar_unit: wrote [file join $glancel_outdir tar_unit.gds]"
    if {![info exists glancel_noquit]} { quit -noprompt }
}
