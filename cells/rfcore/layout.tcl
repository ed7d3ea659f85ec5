# Glancel RF core layout: Magic Tcl script (see cells/rfcore/notes.md).
#
# Draws cell `rfcore_cells` (schematic: cells/rfcore/rfcore.spice):
#   - the TopMetal2 strip (2.4 um wide) from the RF pin `rf` through the 32 line nodes
#     (node K at x = (K-1) * l_s, l_s = ls_um of spec/design.tcl) to node nt (lead_end_um past
#     node 32); the bare lead from the rf pad to node 1 is lead_in_um long;
#   - 32 tar_unit instances (XT1..XT32), unit K's emitter stack joined to the strip at node K by
#     a TopMetal2 stub, identical for every node;
#   - XTT, a 33rd tar_unit at nt (same stub), its base brought out as pin btt;
#   - R_T (kit rppd w=11.6u l=2u, KLayout PCell) from nt to gnd, joined to nt through XTT's
#     emitter pad on TopMetal1;
#   - XCM (kit cmim 3.7 x 3.7 um, KLayout PCell) at the rf end: its top plate (TopMetal1) under
#     the rf pad with a TopVia2, its bottom plate (Metal5) to gnd; it lies beyond the strip's
#     start, so nothing is under the strip;
#   - the trim bus vtrim and the ground bus gnd along the row (>= 10 um from the strip), bases
#     b1..b32 and btt on Metal2 to the row's outer edge.
#
# Variables (set before sourcing; defaults in brackets):
#   glancel_variant  full: with the strip; pins rf vtrim b1..b32 btt gnd               [full]
#                    pex:  without the strip; TopMetal2 landing pads labelled rf (the pad over
#                          XCM), n1..n32 and nt (the stub ends at the nodes)
#   glancel_pcells   the PCell GDS (tools/layout/gen_pcells.py)   [build/layout/pcells.gds]
#   glancel_outdir   where the GDS goes                                    [build/layout]
#   glancel_noquit   set: do not quit Magic at the end
# Output: rfcore_cells.gds (full) or rfcore_cells_pex.gds (pex); top cell rfcore_cells.
#
# Frame: x along the line, node 1 at x = 0; y = 0 is the strip's lower edge (strip y 0..w).

if {![info exists glancel_variant]} { set glancel_variant full }
if {$glancel_variant ni {full pex}} { error "glancel_variant must be full or pex, not '$glancel_variant'" }
if {![info exists glancel_outdir]} { set glancel_outdir build/layout }

# ---- the unit cell (drawn in this session, not written on its own)
set rfcore_root [file normalize [file join [file dirname [info script]] .. ..]]
set glancel_write 0
source [file join $rfcore_root cells tar layout.tcl]
source [file join $rfcore_root spec design.tcl]

namespace eval rflay {
    variable ls    [design::get ls_um]
    variable ncell [design::get n_cells]
    variable w     [design::get tm2_width_um]
    variable lead_in  [design::get lead_in_um]
    variable lead_end [design::get lead_end_um]
    # node nt and the strip's ends: the strip reaches 1 um (half a stub) past nt, so that nt's
    # stub lies under it like every other node's; it starts at xs, lead_in before node 1
    variable xnt [expr {($ncell-1)*$ls + $lead_end}]
    variable xs  [expr {-$lead_in}]
    variable xe  [expr {$xnt + 1.0}]
    # the strip's lower edge above the HBT origin of an upper (odd) unit: clears the collector
    # Metal1 (top at y = 1.46 in the unit) by 0.54 um
    variable yl    2.0
    # buses below the lowest unit pin (units alternate by tarlay::dy)
    variable vt_top  -12.30
    variable vt_bot  -12.90
    variable gnd_top -13.50
    variable gnd_bot -15.50
    variable edge    -15.90
    # R_T: rppd PCell unrotated (body x xr..xr+rt_w, y yr..yr+2; nt terminal Metal1 on top
    # y yr+2.13..yr+2.43, gnd terminal below y yr-0.43..yr-0.13), beyond XTT's HBT ring
    # (x <= xnt+5.2) and above XTT's resistor tracks; its gnd terminal >= 10 um from the strip
    variable xr [expr {$xnt + 9.0}]
    # R_T's body width (cells/rfcore/rfcore.spice XRT w; LVS compares it)
    variable rt_w 11.6
    variable yr -6.0
    # XCM: cmim PCell (MIM 0..3.7, Metal5 bottom plate -0.6..4.3, TopMetal1 top plate
    # -0.04..3.74) placed so that its bottom plate ends where the strip starts (x = xs); the
    # TopVia2 (1.9 um TopMetal1/TopMetal2 area) as near the strip as the top plate allows
    # (centre at xm + 2.79 - 0.95), the rf pad TopMetal2 from the via to the strip
    variable xm [expr {$xs - 4.3}]
    variable ym -1.8
    variable tv2x [expr {$xm + 1.84}]
    variable tv2y [expr {$ym + 2.75}]
    variable padx [expr {$xm + 0.89}]
    # checks on what the geometry below assumes
    # R2 of unit K (EXTBlock 31.22 um) ends before unit K+2's starts (EXTBlock space 0.31, EXTB.b)
    if {2*$ls < 31.22 + 0.31} {
        error "l_s = $ls um is below what the TAR unit layout can be pitched to (15.77 um)"
    }
    # XTT's HBT ring must clear unit 32's (ring 8.55 um wide, pSD space)
    if {$lead_end < 10.0} { error "lead_end_um = $lead_end: XTT needs >= 10 um from node 32" }
    # the rf pad (TopVia2 on XCM's top plate) must not reach node 1's stub
    if {$lead_in < 5.0} { error "lead_in_um = $lead_in: the rf pad needs >= 5 um before node 1" }
}

proc rflay::r {layer x1 y1 x2 y2} { tarlay::r $layer $x1 $y1 $x2 $y2 }
proc rflay::pin {name layer x1 y1 x2 y2} { tarlay::pin $name $layer $x1 $y1 $x2 $y2 }
proc rflay::fmt {v} { format %.3f $v }

# A via stack Metal1 -> Metal5 centred at (x,y): metal pads first, then the cuts (Magic keeps
# a contact painted over its own metals).
proc rflay::stack_m1_m5 {x y} {
    foreach l {metal1 metal2 metal3 metal4 metal5} {
        r $l [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y+0.45}]
    }
    foreach l {via1 via2 via3 via4} {
        r $l [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    }
}

# One unit at node x (k: 1..ncell+1, odd = upper): instance, stub, base, gnd and vtrim wiring.
proc rflay::unit {k x bname} {
    variable yl; variable edge; variable gnd_bot; variable vt_bot
    set dy $tarlay::dy
    set y0 [expr {-$yl - ($k % 2 ? 0 : $dy)}]
    tarlay::place tar_unit 0 [fmt $x] $y0
    set ypin [expr {$y0 + $tarlay::ybot}]
    # stub: the same TopMetal2 rectangle (2 x 4.25 um) for upper and lower units, from the lower
    # unit's pad bottom to the strip
    r metal7 [expr {$x-1}] [expr {-$yl - $dy - $tarlay::pad_half}] [expr {$x+1}] 0
    # base: Metal2 to the outer edge
    set bx [expr {$x + $tarlay::b_x}]
    r metal2 [expr {$bx-0.15}] $edge [expr {$bx+0.15}] [expr {$ypin+0.3}]
    pin $bname metal2 [expr {$bx-0.15}] $edge [expr {$bx+0.15}] [expr {$edge+0.3}]
    # gnd: Metal2 down to the ground bus, via1 onto it
    set gx [expr {$x + $tarlay::gnd_x}]
    r metal2 [expr {$gx-0.15}] [expr {$gnd_bot+0.3}] [expr {$gx+0.15}] [expr {$ypin+0.3}]
    r via1 [expr {$gx-0.15}] [expr {$gnd_bot+0.5}] [expr {$gx+0.15}] [expr {$gnd_bot+1.5}]
    # vtrim: Metal1 down to the trim bus
    set vx [expr {$x + $tarlay::vtrim_x}]
    r metal1 [expr {$vx-0.13}] $vt_bot [expr {$vx+0.13}] [expr {$ypin+0.3}]
}

proc rflay::draw {variant} {
    variable ls; variable ncell; variable w; variable yl
    variable vt_top; variable vt_bot; variable gnd_top; variable gnd_bot; variable edge
    variable xr; variable yr; variable xs; variable xe; variable xnt; variable rt_w
    variable xm; variable ym; variable tv2x; variable tv2y; variable padx

    load rfcore_cells -silent
    # ---- the 32 line units and the termination unit XTT at nt
    for {set k 1} {$k <= $ncell} {incr k} {
        set x [expr {($k-1)*$ls}]
        unit $k $x b$k
        if {$variant eq "pex"} { pin n$k metal7 [expr {$x-1}] -0.5 [expr {$x+1}] 0 }
    }
    unit [expr {$ncell+1}] $xnt btt
    if {$variant eq "pex"} { pin nt metal7 [expr {$xnt-1}] -0.5 [expr {$xnt+1}] 0 }

    # ---- R_T (rppd), nt side: TopMetal1 bar from XTT's emitter pad (TopMetal1 1.9 um square
    #      at (xnt, -yl)) to a stack TopMetal1 -> Metal1 onto R_T's upper terminal
    tarlay::place rfcore_rt 0 $xr $yr
    set ye [expr {-$yl}]
    set sx [expr {$xr + 1.0}]
    r metal6 $xnt [expr {$ye-0.95}] [expr {$sx+0.95}] [expr {$ye+0.95}]
    stack_m1_m5 $sx $ye
    r via5 [expr {$sx-0.63}] [expr {$ye-0.63}] [expr {$sx+0.63}] [expr {$ye+0.63}]
    r metal1 [expr {$sx-0.3}] [expr {$yr+2.13}] [expr {$sx+0.3}] $ye
    # gnd side: Metal1 below the lower terminal's far end -> via1 -> Metal2 to the ground bus
    set tx [expr {$xr + $rt_w - 0.6}]
    r metal1 [expr {$tx-0.4}] [expr {$yr-1.0}] [expr {$tx+0.4}] [expr {$yr-0.13}]
    r via1 [expr {$tx-0.15}] [expr {$yr-0.9}] [expr {$tx+0.15}] [expr {$yr-0.4}]
    r metal2 [expr {$tx-0.15}] [expr {$gnd_bot+0.3}] [expr {$tx+0.15}] [expr {$yr-0.35}]
    r via1 [expr {$tx-0.15}] [expr {$gnd_bot+0.5}] [expr {$tx+0.15}] [expr {$gnd_bot+1.5}]

    # ---- XCM (cmim) at the rf end; TopVia2 from its top plate to the rf pad
    tarlay::place rfcore_cm 0 $xm $ym
    r via6 [expr {$tv2x-0.95}] [expr {$tv2y-0.95}] [expr {$tv2x+0.95}] [expr {$tv2y+0.95}]
    # bottom plate (Metal5 x xm-0.6..xm+4.3, y ym-0.6..) to gnd: a Metal5 tab below it,
    # a stack Metal5 -> Metal1, Metal1 down to the ground bus
    set gx [expr {$xm + 0.3}]
    set gy [expr {$ym - 0.6 - 2.0}]
    r metal5 [expr {$gx-0.9}] [expr {$gy-0.45}] [expr {$gx+0.9}] [expr {$ym-0.6}]
    stack_m1_m5 $gx $gy
    r metal1 [expr {$gx-0.3}] $gnd_top [expr {$gx+0.3}] $gy

    # ---- buses
    set gx1 [expr {$xm - 0.6}]
    set gx2 [expr {$tx + 0.6}]
    r metal1 $gx1 $gnd_bot $gx2 $gnd_top
    pin gnd metal1 $gx1 $gnd_bot [expr {$gx1+1.0}] $gnd_top
    set vx1 [expr {$tarlay::vtrim_x - 0.4}]
    set vx2 [expr {$xnt + $tarlay::vtrim_x + 0.4}]
    r metal1 $vx1 $vt_bot $vx2 $vt_top
    pin vtrim metal1 $vx1 $vt_bot [expr {$vx1+1.0}] $vt_top

    # ---- the rf pad (both variants) and the strip (full only)
    if {$variant eq "full"} {
        r metal7 $xs 0 $xe $w
    }
    pin rf metal7 $padx 0 $xs $w
    select clear
}

rflay::draw $glancel_variant
load rfcore_cells
file mkdir $glancel_outdir
set out [file join $glancel_outdir [expr {$glancel_variant eq "full" ? "rfcore_cells.gds" : "rfcore_cells_pex.gds"}]]
gds write $out
puts "rfcore_cells ($glancel_variant): wrote $out"
if {![info exists glancel_noquit]} { quit -noprompt }
