# Tuner, the whole block laid out (`tuner`, issue 6)

Schematic `cells/tuner/tuner.spice`; layout script `cells/tuner/layout.tcl` (Magic Tcl); flow
`tools/layout/tuner_flow.tcl`; make rules `mk/tuner.mk`; test `tests/block_tuner.tcl`.

## How it is built

`tuner_flow.tcl layout` runs the three blocks' layout steps (tools/layout/flow.tcl,
steer_flow.tcl, bias_flow.tcl; `-reuse` takes their GDS in build/ as they are), reads each
block's bounding box, pins (`tools/layout/gds_tool.py pins`: label, layer, the shape under the
label and the bus it sits on; a name labelled again is NAME#2 ..) and lower outline (`gds_tool.py
profile`: the lowest shape per 0.5 um of x, for the column and the RF core) from its GDS and
hands them to `cells/tuner/layout.tcl`, which reads the three GDS read-only (written back
unchanged), places them and routes. Nothing about the blocks is hard-coded, so changed blocks drop
in; the script stops if a pin it routes is missing or on another layer or edge, if the column's
outputs do not line up with the TAR bases, or if two of its routes of different nets come
closer than 0.5 um.

Frame: the RF core's (node 1 at x = 0, the strip's lower edge at y = 0). No routing channel.
- RF core at the origin; the line straight on TopMetal2 (not folded), 2.4 um, lead_in 105 um +
  31 l_s + lead_end (cells/rfcore/notes.md).
- Steering column under it, 1 um below the RF core's bottom edge, its outputs b1..b32 under the
  TAR base pins (same x, checked): Metal2 bridges across the gap.
- Bias core: right-aligned with the RF core, its top 0.6 um under the column's lower outline over
  the bias' x range: the column is 19.9 um tall only at its predecoder (x < -30 um); under its
  rows the bias reaches 6 um higher. The tuner is then the RF core's width (681.9 um) and its
  height from the RF core's top to the bias' bottom edge.
- Left of the column (from the RF core's left edge, 6.2 um): the tuner's pins bit0..bit5 and en
  (Metal3 stubs from the column's pins), vdd (Metal1 stub), and three Metal4 trunks: gnd (from a
  via stack on the RF core's gnd bus' left end and one on the column's gnd pin; the tuner's gnd
  pin), vdd (from the column's vdd pin, its stack below the bit pins' band), en. Under the
  predecoder they turn into Metal3 runs to the bias' left-edge pins: the vdd rail's end, the gnd
  strap, en (1.2, 1.2, 0.5 um wide).
- Right of the column, under the RF core's end: the column's isel and vtrim buses (their right
  ends, Metal4), the RF core's btt (Metal2 stub and stack), vtrim and gnd (stacks on their Metal1
  buses' right ends) drop on Metal4 to a Metal3 lane per net (gnd 1.2 um, the others 0.5 um); the
  bias' top-edge pins isel, vtrim, itt (= btt) and gnd rise on Metal4 to the lanes.
- Pins (labels as cells/tuner/tuner.spice): rf on the RF core's TopMetal2 pad; bit0..bit5, en,
  vdd, gnd on the tuner's left edge; a0..a7, c0..c5, t0..t3 on the bias' bottom-edge pins (the
  tuner's bottom edge).
- Around the line: the tuner's own metal within the RF core's outline is the via stacks on its
  buses' ends and the btt stub, at least 12 um below the strip (outside the line's 10 um band);
  the bias core is 33 um and more below the strip.
- Extraction variant `tuner_pex.gds`: the same with the RF core's extraction variant (no strip;
  TopMetal2 landing pads n1..n32, nt as top-level pins).

## Figures with the strip bias core (bias 599.0 x 18.3 um, steer 604.2 x 19.9 um)

| item | figure |
|---|---|
| bounding box | **681.9 x 52.24 um = 35622 um2 = 0.0356 mm2** (spec row `area`, limit 0.04: PASS, 11 % margin; the row-and-channel bias gave 0.138 mm2) |
| height | RF core 18.4 + 1.0 + column rows 13.94 (its lower outline under the rows) + 0.6 + bias 18.3 um |
| kit DRC, full deck, --no_density | **0** (make tuner-layout tuner-drc tuner-lvs, one clean run) |
| finished tile: pre-fill + kit filler + full deck with density | **0** (fill 9 s, DRC 119 s; see "Density" below) |
| kit LVS vs cells/tuner/tuner.spice (deep, sizes, strict ports) | **match** |
| LEF views/lef/tuner.lef (make lef-tuner) | 681.9 x 52.24 um, 28 pins, lef_check 0 failed |
| klayout-pex 2.5D CC of the extraction variant | 4957 s on the shared machine (load 10..22); 538 nmos, 621 pmos, 47 npn13G2, 103 rhigh, 15 rppd, 6 cap_cmim, 6430 C |
| smoke: benches/tuner_direct.spice at typ, sch vs pex, 57..64 GHz | worst \|Gamma_pex - Gamma_sch\| = **0.0064** (row-and-channel bias: 0.0117); ngspice sch 103 s, pex 259 s |
| tests/block_tuner.tcl (taskset -c 0,1; klayout-pex of the tuner beside it, machine load 13..20) | 355 s; clean DRC 0, clean LVS match; all four planted faults caught (b5-b6 short: 3 nets; btt open: 2 nets; TAR Nx=1: device parameters; TopMetal2 bar: TM2.b 2) |

Smoke points at 60 GHz (|Gamma| / phase, schematic -> extracted; I_dd sch / pex):
(96,8) 0.1792 / 23.75 deg -> 0.1779 / 25.04 deg, |dGamma| 0.0042, 535.2 / 535.9 uA;
(64,20) 0.1828 / -105.93 deg -> 0.1804 / -107.52 deg, 0.0056, 530.5 / 531.3 uA;
(160,24) 0.2217 / -145.45 deg -> 0.2223 / -147.04 deg, 0.0062, 549.4 / 550.0 uA;
(0,0) off 0.0259 / -125.18 deg -> 0.0247 / -139.09 deg, 0.0062, 521.3 / 522.1 uA.
The schematic figures are unchanged (same circuit); the extracted tuner sits closer to its
schematic than with the row-and-channel bias (phase offsets 1.3..1.6 deg instead of 1.9..2.8).
The smoke step now passes its point as the bench's parameters (npair=1, vm1, vp1): the bench had
dropped the compose lines the step rewrote, and make tuner-pex stopped there.

What sets the area now: the width is the RF core's (the line); the height is the RF core, the
column's rows and the bias strip, each stacked with the minimum gaps. The column's predecoder
(73 x 19.9 um at its left end, under the line's lead) is 6 um deeper than its rows: the free area
under it holds the supply and enable routing.

Density: in the compact tile the line's no-fill band (the strip's box grown by 10 um) is 23 % of
the area, and the kit filler's square grids left Activ at 23 %, Metal1 20 %, Metal2/3/5 27..28 %,
TopMetal1 21 % (minima 35 / 35 / 35 / 25 %). The tile step now pre-fills Activ, GatPoly,
Metal1..Metal5 and TopMetal1 itself (`gds_tool.py edit ... fill:CELL:L:D:box`): the free area
(the kit filler's keep-outs per layer) filled with rectangles in horizontal and vertical bands of
the rules' widths (Activ 1..4.5 um, 0.42 apart; metals 1..5, 0.6; TopMetal1 5..10, 3.0), four
phases each, then GatPoly over Activ fill pieces with 0.18 um end caps (GFil.j) and in bands
where there is no Activ fill; the kit filler then fills the rest of the metals (its own
Activ/GatPoly fill is off: its GatPoly pattern would cross the pre-fill without end caps). No
rule is waived.

## Figures with the row-and-channel bias (bias 359.3 x 147.6 um, steer 604.2 x 19.9 um; bias under the column)

Floorplan candidates (tun::draw's estimate, printed in build/tuner/magic_tuner_full.log):

| candidate | bounding box | area |
|---|---|---|
| beside (bias right of the RF core and the column) | 1056.9 x 158.6 um | 167580 um2 = 0.168 mm2 |
| **under** (bias under the column, at its left end) | 690.7 x 199.4 um | 137724 um2 = 0.138 mm2 (chosen) |

| item | figure |
|---|---|
| bounding box | 691.1 x 199.4 um = 137803 um2 = **0.138 mm2** (spec row `area`, limit 0.04: FAIL; the bias alone is 0.053 mm2) |
| kit DRC, full deck, --no_density | **0** (74 s, 2 threads, beside the LVS) |
| finished tile: pre-fill + kit filler + full deck with density | **0** (fill 6 s, DRC 100 s; 58378 fill shapes, none within 10 um of the line; global density Metal1..5 34/48/51/48/38 %) |
| kit LVS vs cells/tuner/tuner.spice | **match** (12 s) |
| tests/block_tuner.tcl (taskset -c 0,1, klayout-pex running beside it) | 181 s; all four planted faults caught, clean DRC 0, clean LVS match |
| klayout-pex 2.5D CC of the extraction variant | 774 s (helper's test beside it); 538 nmos, 621 pmos, 47 npn13G2, 103 rhigh, 15 rppd, 6 cap_cmim, 5956 C; make tuner-pex in all 16.8 min |
| smoke: benches/tuner_direct.spice at typ, sch vs pex, 57..64 GHz | worst \|Gamma_pex - Gamma_sch\| = 0.0117 (at (0,0), 64 GHz); ngspice sch 55 s, pex 217 s |

Smoke points at 60 GHz (|Gamma| / phase, schematic -> extracted; I_dd sch / pex):
(96,8) 0.1792 / 23.75 deg -> 0.1749 / 25.65 deg, |dGamma| 0.0073, 535.2 / 535.9 uA;
(64,20) 0.1828 / -105.93 deg -> 0.1811 / -108.70 deg, 0.0090, 530.5 / 531.2 uA;
(160,24) 0.2217 / -145.45 deg -> 0.2248 / -147.59 deg, 0.0089, 549.4 / 550.0 uA;
(0,0) off 0.0259 / -125.18 deg -> 0.0290 / -147.46 deg, 0.0110, 521.3 / 522.1 uA.
The line's figures are the first build's within 0.002 in |dGamma|; I_dd is about 70 uA lower on
both views (the compacted bias core's own design, not the layout).
What sets the area now: the width is the RF core's (681.9 um) and the column's left-hand exits
(9.2 um); the height is RF core 18.4 + 1 + column 19.9 + 1.5 + bias 147.6 + channel 11.0 um. The
bias (359 um wide) leaves 323 x 148 um beside it under the column empty (fill only): the tuner
cannot be under about 0.127 mm2 (the RF core's length times the three blocks' heights) with this
bias. A bias of the same area drawn about 680 um long and 78 um tall under the column would give
about 691 x 130 um = 0.09 mm2; the 0.04 mm2 needs the bias itself well under 0.04 mm2 (the RF core
and column already take 691 x 39 um = 0.027 mm2). The floorplan rule picks whichever candidate is
smaller, so a reshaped bias drops in.

Density (then): with the compact blocks the kit filler's default fill distances (1.5 um Metal1/2, 2.0 um
Metal3..5: 44..49 % in free area) leave Metal2..4 at 27..31 % global (rules M2.j..M4.j, 35 %,
failed: 3 errors). The tile step then pre-filled Metal2..Metal4 in the kit filler's manner (its
keep-outs, L/22 squares of 2.6 um at 3.2 um and 1 um at 1.6 um, fill distance 0.6 um >= MxFil.b
0.42; `gds_tool.py edit ... fill:CELL:L:D:box`, one grid per pass so squares of neighbouring free
pieces keep the distance) and the kit filler then fills the rest. No rule is waived.

## Figures of the first build (bias 532.6 x 472.8 um, steer 609.0 x 38.2 um; bias beside)

| item | figure |
|---|---|
| bounding box | 1226.8 x 483.8 um = 593501 um2 = **0.594 mm2** (spec row `area`, limit 0.04: FAIL until the compact bias lands) |
| kit DRC, full deck, --no_density | **0** (80..115 s, 2 threads, machine shared) |
| finished tile: kit filler + full deck with density | **0** (fill 9 s, DRC 140..160 s; about 150k fill shapes, none within 10 um of the line) |
| kit LVS vs cells/tuner/tuner.spice (deep, sizes, strict ports) | **match** (12..30 s); every block compared as its own circuit (rfcore_cells, tar_unit, steer and its cells, bias) |
| klayout-pex 2.5D CC of the extraction variant | 1036 s (17 min) under load; 566 nmos, 1152 pmos, 47 npn13G2, 103 rhigh, 15 rppd, 6 cap_cmim, 5875 C |
| klayout-pex, second run (after the exit rework) | 800 s |
| smoke: benches/tuner_direct.spice at typ, sch vs pex, 57..64 GHz (one deck per point, rshunt 1e12) | worst \|Gamma_pex - Gamma_sch\| = 0.0101 (at (0,0), 64 GHz); ngspice sch 251 s, pex 430 s, two at once |

Smoke points at 60 GHz (|Gamma| / phase, schematic -> extracted; I_dd):

| (M,P) | schematic | extracted | \|dGamma\| | I_dd sch / pex (uA) |
|---|---|---|---|---|
| (96,8) | 0.1791 / 23.75 deg | 0.1756 / 25.45 deg | 0.0063 | 605.4 / 606.3 |
| (64,20) | 0.1828 / -105.93 deg | 0.1809 / -108.35 deg | 0.0079 | 600.7 / 601.7 |
| (160,24) | 0.2217 / -145.44 deg | 0.2242 / -147.41 deg | 0.0080 | 619.7 / 620.4 |
| (0,0) off | 0.0259 / -125.1 deg | 0.0278 / -145.1 deg | 0.0095 | 591.5 / 592.5 |

The extracted tuner's phases move by 1.7..2.4 deg at these nodes and the off state by 0.0095:
the extraction carries the whole wiring (the column's output wires and Metal2 bridges at the TAR
bases included, which the RF core's own extraction does not see); the use-case benches on the
extracted tuner (issue 6's sign-off) will say what this does to coverage and depth. Without the
solver's rshunt the extracted tuner's operating point at (64,20) and (160,24) did not converge
(an Nx=1 HBT of the bias core; the schematic converged, the bench's default (255,16) did not even
there): the smoke decks set `.option rshunt=1e12` on both views.

The compact steering column from the steering work (604.2 x 19.9 um, every pin at its left edge)
was dropped in with `tuner_flow.tcl layout -block steer=<its GDS>`: DRC 0, LVS match, no change
to the script.

What set the area of the first build: the bias core (0.25 mm2 by itself) beside the RF core (682 um long).
With the compact blocks the other helpers aim at (bias <= 360 x 38 um, steer <= 610 x 20 um) this
floorplan gives about (9 + 681.9 + 3 + 360) x (18.4 + 1 + 20 + 11) um = 1054 x 50.4 um =
0.053 mm2 (the 9 um: the column's left-hand exits): the bias then sits in the band of the RF core and the column (its 38 um span up to
the RF core's top), and what is left over the limit is the routing channel under the column
(11.2 um: six Metal3 tracks, 4 x 0.5 + 2 x 2 um, 0.6 um spaces, and the pin edge). 0.04 mm2 at
1054 um width allows 38 um of height, less than the RF core, the gap and the 20 um column
already take (39.3 um): even without a channel the side-by-side plan is about 0.041 mm2, so the
0.04 mm2 needs the column under 18.5 um or the bias narrower than about 330 um as well, and no
channel: the compact blocks must face each other
with their pins (column isel/vtrim/vdd/gnd at its right end against pins on the bias' left edge;
the RF core's btt, vtrim, gnd at its right end above them), and the floorplan rule in
cells/tuner/layout.tcl (tun::draw: bias beside, bottom level with the column, channel below) is
the one place to change then.

### The finished tile
prBoundary (189/0) on the bounding box; the kit's filler (`libs.tech/klayout/tech/scripts/filler.py`,
Metal1..5, TopMetal1/2; run with no_activ) fills only inside an EdgeSeal ring, so a ring is added for
the fill run and removed after it. The line's band (the strip's box grown by 10 um on every side,
the paper's ground distance) carries the kit's no-fill marks (`<layer>/23`) on every fill layer;
GatPoly's no-fill is cut in pieces of at most 390 um (rule GFil.i: at most 400 x 400 um).
Activ, GatPoly, Metal1..Metal5 and TopMetal1 are pre-filled before the kit filler (see "Density"
under the strip bias' figures). The flow
counts the fill shapes inside the band (must be 0) and stops if it is not.

### The extracted view
`build/tuner/pex/tuner_pex.spice`: `.subckt tuner` with the schematic's ports, kpex's flat netlist
(`tuner_kpex`, connected by port name) and the line ladder `tuner_line` (tools/gen_line.tcl with
zero wiring estimates: the strip alone; the extraction carries stubs, pads, devices and wiring),
as the RF core's extracted view (README "The line model"). postsim=1 on every kit poly resistor,
selft=0 on the Nx=1 HBTs (the bias core's, as in its schematic). MIM black-boxed (cap_cmim stays
a kit device).

## Planted faults (tests/block_tuner.tcl, copies under build/faults/tuner)
- TopMetal2 bar 1.5 um above the line -> DRC TM2.b (`tm2_spacing`).
- b5 and b6 shorted by a Metal2 bar between the column and the RF core -> LVS (`lvs_short`).
- the btt route (RF core -> bias core) cut in its Metal4 drop -> LVS (`lvs_open`).
- every TAR HBT drawn with Nx = 1 -> LVS, device parameters (`lvs_missized`).

About 200 s on 2 cores (`taskset -c 0,1`): the block layouts and the tuner (about 20 s), then the
clean DRC and the TopMetal2 fault's DRC in the background beside the four LVS runs. Under
`GLANCEL_FAULTS_ONLY` (make faults) the clean DRC is skipped (93 s). tests/run.tcl and
tests/faults.tcl pick the script up by their tests/block_*.tcl glob.
