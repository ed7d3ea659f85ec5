# Glancel RF core layout: Magic Tcl script (see cells/rfcore/notes.md).
#
# Draws cell `rfcore_cells` (schematic: cells/rfcore/rfcore.spice): 32 tar_unit instances
# along a straight TopMetal2 line (2.4 um wide; l_s = ls_um of spec/design.tcl), unit K's
# emitter stack joined to the line at node K (x = (K-1) * l_s) by a short TopMetal2 stub. The
# strip runs from the RF pin (lead_in_um before node 1) to node nt (lead_end_um past node 32,
# where R_T sits): 31 * l_s + both leads (a lead of 0, or a design without the lead values,
# ends the strip at the node). R_T (kit rsil w=2u l=13u, the KLayout PCell) from nt to gnd,
# the trim bus vtrim and the ground bus gnd along the row (ground bus >= 10 um from the line),
# and the bases b1..b32 brought out on Metal2 to the row's outer edge.
#
# Variables (set before sourcing; defaults in brackets):
#   glancel_variant  full: with the line strip, pins rf vtrim b1..b32 gnd           [full]
#                    pex:  without the strip; TopMetal2 landing pads n1..n32 at the
#                          nodes (the stub ends) and nt (over R_T's via stack)
#   glancel_pcells   the PCell GDS (tools/layout/gen_pcells.py)   [build/layout/pcells.gds]
#   glancel_outdir   where the GDS goes                                    [build/layout]
#   glancel_noquit   set: do not quit Magic at the end
# Output: rfcore_cells.gds (full) or rfcore_cells_pex.gds (pex); top cell rfcore_cells.
#
# Frame: x along the line, node 1 at x = 0; y = 0 is the line's lower edge (line y 0..w).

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
    # the strip's leads (0 when the design has none)
    variable lead_in  [expr {[catch {design::get lead_in_um} v] ? 0.0 : $v}]
    variable lead_end [expr {[catch {design::get lead_end_um} v] ? 0.0 : $v}]
    # strip from xs to xe
    variable xs [expr {-$lead_in}]
    variable xe [expr {($ncell-1)*$ls + $lead_end}]
    # the line's lower edge above the HBT origin of an upper (odd) unit: clears the collector
    # Metal1 (top at y = 1.46 in the unit) by 0.54 um
    variable yl    2.0
    # buses below the lowest unit pin (units alternate by tarlay::dy)
    variable vt_top  -12.30
    variable vt_bot  -12.90
    variable gnd_top -13.50
    variable gnd_bot -15.50
    variable edge    -15.90
    # R_T (rsil PCell rotated, body x xr..xr+13, y yr-2..yr), placed beyond unit 32's HBT
    # ring (pSD to x = node + 5.2; rsil extents 0.53 before its body, 0.5 um space) and
    # beyond its via stack under the strip's end (x = xe - 1)
    variable xr [expr {max(($ncell-1)*$ls + 6.23, $xe + 0.6)}]
    variable yr 2.30
    # the unit's geometry assumes this pitch range: the next unit's ring clears R1 and the bm
    # wire, and R2 (31.2 um) of unit K ends before unit K+2's R2 starts (EXTBlock space)
    if {2*$ls < 31.22 + 0.31 + 0.5} {
        error "l_s = $ls um is below what the TAR unit layout can be pitched to (16.02 um)"
    }
}

proc rflay::r {layer x1 y1 x2 y2} { tarlay::r $layer $x1 $y1 $x2 $y2 }
proc rflay::pin {name layer x1 y1 x2 y2} { tarlay::pin $name $layer $x1 $y1 $x2 $y2 }
proc rflay::fmt {v} { format %.3f $v }

proc rflay::draw {variant} {
    variable ls; variable ncell; variable w; variable yl
    variable vt_top; variable vt_bot; variable gnd_top; variable gnd_bot; variable edge
    variable xr; variable yr; variable xs; variable xe; variable lead_end
    set dy $tarlay::dy; set ybot $tarlay::ybot
    set xend [fmt [expr {($ncell-1)*$ls}]]

    load rfcore_cells -silent
    # stubs: identical TopMetal2 rectangles (2 x 4.25 um) for upper and lower units (from the lower unit's
    # pad bottom to the line), so every node sees the same stub
    set stub_bot [expr {-$yl - $dy - $tarlay::pad_half}]
    for {set k 1} {$k <= $ncell} {incr k} {
        set x [fmt [expr {($k-1)*$ls}]]
        set y0 [expr {-$yl - ($k % 2 ? 0 : $dy)}]
        tarlay::place tar_unit 0 $x $y0
        set ypin [expr {$y0 + $ybot}]
        # a stub near the strip's end reaches 2 um inside it: a 2 um stub centred on the end
        # would join the strip through a 1 um neck (TM2.a)
        set sx1 [expr {min($x - 1, $xe - 2)}]
        set sx2 [expr {max($x + 1, $xs + 2)}]
        r metal7 $sx1 $stub_bot $sx2 0
        # b: Metal2 to the outer edge
        set bx [expr {$x + $tarlay::b_x}]
        r metal2 [expr {$bx-0.15}] $edge [expr {$bx+0.15}] [expr {$ypin+0.3}]
        pin b$k metal2 [expr {$bx-0.15}] $edge [expr {$bx+0.15}] [expr {$edge+0.3}]
        # gnd: Metal2 down to the ground bus, via1 onto it
        set gx [expr {$x + $tarlay::gnd_x}]
        r metal2 [expr {$gx-0.15}] [expr {$gnd_bot+0.3}] [expr {$gx+0.15}] [expr {$ypin+0.3}]
        r via1 [expr {$gx-0.15}] [expr {$gnd_bot+0.5}] [expr {$gx+0.15}] [expr {$gnd_bot+1.5}]
        # vtrim: Metal1 down to the trim bus
        set vx [expr {$x + $tarlay::vtrim_x}]
        r metal1 [expr {$vx-0.13}] $vt_bot [expr {$vx+0.13}] [expr {$ypin+0.3}]
        if {$variant eq "pex"} {
            pin n$k metal7 [expr {$x-1}] -0.5 [expr {$x+1}] 0
        }
    }
    # buses
    set gx1 [expr {$tarlay::gnd_x - 0.6}]
    set gx2 [expr {$xr + 13.6}]
    r metal1 $gx1 $gnd_bot $gx2 $gnd_top
    pin gnd metal1 $gx1 $gnd_bot [expr {$gx1+1.0}] $gnd_top
    set vx1 [expr {$tarlay::vtrim_x - 0.4}]
    set vx2 [expr {$xend + $tarlay::vtrim_x + 0.4}]
    r metal1 $vx1 $vt_bot $vx2 $vt_top
    pin vtrim metal1 $vx1 $vt_bot [expr {$vx1+1.0}] $vt_top

    # R_T: rsil PCell rotated (terminals x xr-0.33..xr-0.07 and xr+13.07..xr+13.33,
    # y yr-1.98..yr-0.02); node nt: via stack Metal1 -> TopMetal2 under the strip's end
    tarlay::place rfcore_rt 90 $xr $yr
    set sx [expr {$xe - 1.0}]
    set sy [expr {$w / 2.0}]
    r via1 [expr {$sx-0.25}] [expr {$sy-0.25}] [expr {$sx+0.25}] [expr {$sy+0.25}]
    tarlay::stack_m2_tm2 $sx $sy
    r metal1 [expr {$sx-0.3}] [expr {$sy-0.3}] [expr {$xr-0.07}] [expr {$sy+0.3}]
    r metal1 [expr {$xr-0.33}] [expr {$yr-1.98}] [expr {$xr-0.07}] [expr {$yr-0.02}]
    # gnd side: Metal1 terminal -> via1 -> Metal2 down to the ground bus
    set tx [expr {$xr + 13.25}]
    r metal1 [expr {$xr+13.07}] [expr {$yr-1.98}] [expr {$xr+13.50}] [expr {$yr-0.02}]
    r via1 [expr {$tx-0.15}] [expr {$yr-1.5}] [expr {$tx+0.15}] [expr {$yr-0.5}]
    r metal2 [expr {$tx-0.15}] [expr {$gnd_bot+0.3}] [expr {$tx+0.15}] [expr {$yr-0.45}]
    r via1 [expr {$tx-0.15}] [expr {$gnd_bot+0.5}] [expr {$tx+0.15}] [expr {$gnd_bot+1.5}]

    if {$variant eq "full"} {
        # the line: straight TopMetal2 strip from the RF pin through nodes 1..32 to nt
        r metal7 $xs 0 $xe $w
        pin rf metal7 $xs 0 [expr {$xs+1.0}] $w
    } else {
        # nt's landing pad over R_T's TopVia2 (0.5 um enclosure, TopMetal2 2 um minimum);
        # without an end lead R_T sits at node 32: its pad then joins node 32's stub
        if {$lead_end > 0} {
            pin nt metal7 [expr {$sx-1.0}] [expr {$sy-1.0}] [expr {$sx+1.0}] [expr {$sy+1.0}]
        } else {
            r metal7 [expr {$sx-1.0}] -1.0 [expr {$xend+1.0}] [expr {$sy+1.0}]
        }
    }
    select clear
}

rflay::draw $glancel_variant
load rfcore_cells
file mkdir $glancel_outdir
set out [file join $glancel_outdir [expr {$glancel_variant eq "full" ? "rfcore_cells.gds" : "rfcore_cells_pex.gds"}]]
gds write $out
puts "rfcore_cells ($glancel_variant): wrote $out"
if {![info exists glancel_noquit]} { quit -noprompt }
