# TAR unit cell layout (`tar_unit`)

Schematic: `cells/tar/tar.spice`, subckt `tar_unit` (ports `rf b vtrim gnd`):
Q1 npn13G2 Nx=2 reverse saturated (emitter = rf, collector and substrate = gnd, base = b),
RB1 rhigh w=0.5u l=4u (b -> bm), RB2 rhigh w=0.5u l=30u (bm -> vtrim).

## How it is built

- `tools/layout/gen_pcells.py` (kit python, KLayout API) generates the kit's own device layouts
  from the KLayout PCell library SG13_dev into `build/layout/pcells.gds`, as plain cells:
  `tar_q1` = npn13G2 Nx=2 (Nx read from `spec/design.tcl` tar_nx), `tar_rb1` = rhigh 0.5/4,
  `tar_rb2` = rhigh 0.5/30, and for the RF core `rfcore_rt` = rppd 12.8/2 and `rfcore_cm` =
  cmim 3.7 x 3.7. The cells are renamed so
  that no cell is called `npn13G2` (that collides with the device name in Magic).
- `cells/tar/layout.tcl` (Magic Tcl) reads that GDS with `gds readonly true`, places the HBT
  unrotated with its first emitter at the origin, the two rhigh PCells rotated to run along x, and
  paints everything else: substrate-ring contacts, collector strap, base wire, bm and vtrim
  wires, the emitter via stack Metal2 -> TopMetal2, pins. Magic's own `sg13g2::npn13g2`
  generator is not used (toolchain notes: broken).
- Run: `make layout` (or `tclsh tools/layout/flow.tcl layout`) -> `build/layout/tar_unit.gds`.

## Geometry (local frame: origin = first emitter = the line node)

- The kit's npn13G2 PCell carries its own p+ substrate ring (Activ + pSD, the LVS deck needs the
  HBT inside a ptap ring) but no contacts on it. The script puts contact columns + Metal1 on the
  ring's left and right sides, only up to y = 1.46 (the collector's top), and ties the collector
  (upper Metal1 strip) to both sides: substrate and collector are gnd. Nothing grounded is
  painted above y = 1.46, so the line (lower edge at y = 2.0 in an upper unit) has no ground
  metal under it; the ring's top side (p+ diffusion, no metal) does lie under the line's edge.
- Connections are kept inside the Nx=1 footprint (emitter stack on the first emitter, base
  wire at x = 0, ring contacts on the left side reach the collector), so a planted Nx=1 fault
  changes only the device size.
- Base: Metal1 from the lower strip down through the ring's bottom to RB1's left terminal;
  pin `b` on Metal2 (via1 on the base wire) down to the cell's bottom edge y = -8.7.
- RB1 just below the ring (y -4.6..-3.7), RB2 (31.2 um with heads, EXTBlock 31.22 um) in a
  track below it. RB2 is longer than the unit pitch l_s (16.08 um), so in the RF core
  neighbouring units alternate by 1.25 um in y and their RB2s run in two tracks; in one track
  unit K's RB2 and unit K+2's are 2 l_s - 31.22 = 0.68 um apart (EXTBlock space 0.31 um, rule
  EXTB.b: l_s >= 15.77 um). At 15.95..16.08 um unit K+2's base and ground wires (Metal2) also cross
  unit K's RB2 body (DRC clean). The unit keeps
  the band of both tracks free except for vertical Metal1/Metal2 crossings over the rhigh
  bodies (DRC clean).
- vtrim: Metal1 from RB2's far terminal (x = 35.12) down to the bottom edge.
- gnd: Metal2 from the ring's left Metal1 (via1 below the ring) down to the bottom edge.
- Emitter via stack at (0,0): Via2..Via4 pads 0.5 um, TopVia1 area 1.26 um (one cut with the
  0.42 um TopMetal1 enclosure of TV1.d) inside a 1.9 um TopMetal1 pad (TopVia2 0.9 um needs 0.5
  enclosure), TopVia2, TopMetal2 pad 2.0 x 2.0 um = pin `rf`.

Pins: `rf` TopMetal2 (134/0, label 134/25), `b` Metal2, `vtrim` Metal1, `gnd` Metal2, all but
`rf` at the cell's bottom edge.

Bounding box: x -3.35..35.45, y -8.70..3.78 um = 38.80 x 12.48 um = 484.2 um2 (`tar_bbox_um2`),
RB2 sets the width; in the row the units overlap (pitch l_s).

## Checks

- KLayout kit DRC, full deck, `--no_density`: 0 errors (`tar_drc_errors = 0`). Magic prints
  "2 problems occurred" on GDS output (feedback on the two ring-contact columns, empty reason);
  KLayout, the sign-off, is clean there.
- KLayout kit LVS (`--run_mode=deep --no_series_res --no_parallel_res`, strict top ports)
  against a netlist generated from `cells/tar/tar.spice` by `tools/layout/lvs_netlist.tcl`:
  match (`tar_lvs_match = 1`). Device parameters compared: npn13G2 we, le, Nx, m; rhigh w, l,
  ps, b, m. Series merging of resistors is off so that each rhigh is compared on its own
  (with it, RB1 + RB2 merge into one l = 34 um device on both sides and a length swap between
  them would pass).
- LVS netlist form the kit's reader wants (kit devices as X subcircuits fail):
  `Q<n> c b e s npn13G2 we=0.07u le=0.9u Nx=2`, and poly resistors as 3-terminal R elements
  with the model name: `R<n> a b bulk rhigh w=0.5e-6 l=4e-6` (terminals rhigh_1, rhigh_2,
  rhigh_sub; found in the kit's `custom_reader.lvs`/`custom_devices.lvs`).
- Planted faults (tests/layout.tcl): HBT Nx=1 and RB1 l = 4.5 um are each caught by LVS as a
  device with differing parameters (lvsdb status W).

## Surprising

- The extracted emitter (kpex 2.5D, tar_unit alone) carries 1.06 fF from the kit HBT's own
  emitter metal (Metal1/Metal2 over the collector and base straps) and 0.74 fF more from the via
  stack and its pads: see cells/rfcore/notes.md. Part of the first may already be in the HICUM
  model's parasitic capacitances; the split is not settled here.
