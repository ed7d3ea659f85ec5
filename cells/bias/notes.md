# Bias core (issue 4): design notes

Netlist: `cells/bias/bias.spice` (hand-written; kit sg13_hv MOS at 3.3 V, npn13G2, rppd/rhigh,
cap_cmim; no ideal element). Hand numbers: `tclsh hand/bias.tcl`. Benches: `benches/bias_*.spice`.
Make: `make bias` (all benches, three corners), `make mc` (500 runs), `make bias-test`.

## What it does

| output | what | to |
|---|---|---|
| `isel` | the selected TAR's base current: a copy of the base current of a replica TAR (tar_unit) whose base the servo holds at the target voltage `tm` | steering block (cells/steer) -> selected TAR base |
| `itt` | the same for the termination TAR, target `tt` | termination TAR base (btt) |
| `vtrim` | off-cell trim bus, code x 50 mV, temperature compensated (PTAT + CTAT units into an rppd) | the 33 TAR base networks |

The RF tables (tools/rfcore.tcl) assume the ideal replica law: V_b(TAR) = V_be of an npn13G2
Nx=2 diode at I_T = M/255 x 3 mA x T/300.15 K. The core makes
`tm = V_be(QR, Nx=1, at I_DAC) + I_DAC R_s + I_o R_o`, I_DAC = M I_LSB (PTAT),
I_o R_o = V_T ln 8 (a ratio of rppd units), R_s = rppd copying the Nx=2 diode's series drop at
16x the current (fitted at typ by simulation). The servo holds a replica tar_unit's base at `tm`
and copies its base current to `isel`: the selected TAR (same cell, emitter at DC ground through
the line) then sits at the same base voltage, whatever its beta, which moves 5x over the corners.

## Blocks and sizes

- **Reference** (`bias_ref`): PTAT core Q1 (Nx=1 diode) / Q2 (8 x Nx=1) with R1 = 4 rppd 0.5 x 19 um
  in parallel: I_ref = 23.5 uA at typ. P1/P2/P3 6/2 um, N3/N4 1:1, PD (32 units: 4 fingers W 4 L 5)
  makes the DAC gate line `pg`: I_LSB = 0.735 uA at 27 C (PTAT). Start-up: MY (a copy of the core
  current) pulls `y` high once the core runs; until then NOR(y, enb) -> MS (W 0.5 L 4) injects
  current into q1. Once started the start-up path carries no current (y at V_dd, MS off); asleep
  everything is off. The core's HBTs and the replica diodes run with the kit model's self-heating
  off (selft=0): they dissipate under 0.2 mW, and the model's thermal node at near-zero current
  makes ngspice stop transients ("timestep too small").
- **Unit**: every current source on `pg` runs at W/L = 0.1 per unit (the first design's W 1 L 10 um
  unit's current density: the same gate-line voltage, gm/I_D 2.73 /V), drawn as fingers of W 4 L 5 um
  (8 units, 20 um2: 2.5 um2 of gate per LSB, a quarter of the first design). Sources below 8 units
  are single fingers of L 10 um with W 0.96 / 2 / 4.08 um: 1 / 2 / 4 units of the W 4 L 5 finger
  within 0.2 % at typ/slow/fast (a simulated ratio; the narrow-width and length effects are stable
  over the corners to 0.1 %). Non-matching uses (OTA tails, loads) take W 0.5 L 5.5 (1 unit) or
  W 2 L 5 (4 units).
- **Magnitude DAC** (`bias_dac8`): segmented. a0..a4 binary (1, 2, 4, 8, 16 units), a5..a7 decoded
  to a thermometer code of seven segments of 32 units (W 16 L 5, 4 fingers); each source has a PMOS
  steering pair (to the target or to ground), sources always on. Decoder: three inverters and six
  transmission-gate muxes (t4 = a7, t2 = a6 ? 1 : t4, t6 = a6 ? t4 : 0, t1/t3/t5/t7 from a5 between
  their neighbours): no node of it is held only by leakage (NAND/NOR stacks were, and made every DC
  code sweep crawl and land off by up to 0.5 LSB). Matching (hand/bias.tcl, kit data A_VT 4.5 mV um,
  A_beta 0.4 % um, dW = dL = 3 nm per instance): the worst carry is a segment carry 32k-1 -> 32k,
  a segment against bits 0..4 (63 units): sigma 0.067 LSB, 0.5 LSB = 7.5 sigma. The same sources as
  a binary DAC would give 0.157 LSB at 127 -> 128 (3.2 sigma): the segmentation is what lets the unit
  shrink 4x.
- **Termination DAC** (`bias_dac6`): the same sources (binary, 1..32 units), plus one unit always on:
  (c+1) units into its target (two Nx=1 replica diodes: twice the area for the Nx=2 TAR at
  (c+1)/2 LSB of I_T).
- **Targets** (`bias_tgt`, `bias_tgt2`): QR (Nx=1) + R_s (rppd 4 x 2.68 um) + R_o (rppd 0.5 x 18 um)
  fed by I_o = 8 units; NMOS mirror NOD/NO takes I_o back out so that QR carries I_DAC alone.
- **Servo** (`bias_servo`, two of them): two-stage amplifier (bias_ota1: one-unit tail, PMOS pair;
  common-source MC with a 4-unit load; Miller 96 fF MIM + 10 kOhm rppd) drives the gate of the NMOS
  follower MF whose source is the replica TAR's base. The follower makes the path from the
  amplifier to the base a voltage gain of 0.3..0.9 at every code (a current drive would move the
  loop gain with the base conductance, 100x over the codes; the first design oscillated at low
  codes). MF's drain current, the base current, is sensed by the cascoded PMOS mirror PD/PCD and
  copied by PO/PCO to the output (cascode gates on `pg`: compliance to about V_dd - 0.8 V).
  Loop gain (voltage + current injection, typ/slow/fast): crossover 1.4..3.8 MHz at M = 255
  (phase margin 56..74 deg), 3.7..5.8 MHz at M = 0..1 (44..52 deg) -- figures of the first
  design; the tail and the load are now W 0.5 L 5.5 and W 2 L 5 at the same currents and the loop
  gain was not measured again (the wake, line-step and whole-top benches pass at every corner).
- **CTAT and trim** (`bias_ctat`, `bias_trim`): an OTA (bias_ota4n: four-unit tail, narrow input
  pair: the gm of a one-unit OTA with four times its slew) holds V_be(Q1) across an rppd: CTAT gate
  line `pc`; the trim sums k (PTAT + CTAT) units into an rppd, buffered onto `vtrim` (OTA + NMOS
  sink + 32-unit pull-up, 1.35 pF decoupling). The MIM capacitors are drawn 12 um tall at the
  first design's areas (75 x 12, 52 x 12, 56 x 12 um for 30 x 30, 25 x 25, 26 x 26; the longer
  perimeter adds a few % of capacitance): one row.
- **Sleep**: `en` low pulls every gate line to its rail and every OTA output to ground.

## Layout (cells/bias/layout.tcl, tools/layout/bias_flow.tcl)

A long low strip for the band under the steering column (issue 6's 0.04 mm2 for the whole tuner).
Generated from the schematic: the Magic script flattens cells/bias/bias.spice (with the replica
TARs' tar_unit from cells/tar/tar.spice) and draws every device; an edit of the netlist flows
through (a model it has no layout for is an error; the kit PCell list comes from both netlists).

- Devices: MOS painted as finger stacks (Magic's hvpfet/hvnfet, contacted source/drain stripes,
  one gate strip with poly contacts and a Metal1 bar), no rings: PMOS in one n-well (P2 and P1,
  an n-tap strip under the vdd rail between them), NMOS in the substrate with a p-tap strip
  under the gnd rail (latch-up: every device within 8 um of a tap, LU.a/LU.b allow 20). Fingers
  and widths as in the schematic (W per finger, L, ng unchanged); the source/drain pitch is
  rounded up to the 0.5 um routing grid (L + 0.38 -> 1.0 um at L 0.4..0.5, 5.5 at L 5: larger
  source/drain areas than the minimum, not compared by LVS). npn13G2, rppd, rhigh, cmim: the
  kit's PCells. The replica TARs are drawn flat (their npn13G2 Nx=2 and two rhigh, as tar_unit);
  LVS compares them through a private copy of tar_unit (tools/layout/bias_lvs_netlist.tcl
  -clone: in the tuner the RF core brings a layout cell tar_unit, and a schematic instance of it
  would then not be flattened).
- Floor plan (y from the bottom edge): P2 0..3.0 um (PMOS of finger width <= 2: logic, switches,
  sleep devices, the termination DAC's and the trim's small sources), vdd rail 3.0..3.9, P1
  3.9..9.9 (PMOS up to 5 um fingers; the magnitude DAC's sources in one group, S7 S5 S3 S1
  [b4 .. b0] S2 S4 S6), N0 9.9..17.4 (NMOS, the HBTs: Q1 amid the eight Q2s with the four R1
  beside them, each target's replica diode beside its servo's replica TAR; the other resistors
  in a block of five 1.5 um lanes), gnd rail 17.4..18.3 (the top edge, next to the column).
  Row use 554 / 381.5 / 553 um of 598. The MIM capacitors (12 um tall, the schematic's sizes) lie
  over the rows (Metal5/TopMetal1): their area costs nothing.
- Rails: Metal1 0.9 um, each with a TopMetal2 strap (2 um) tied to it by Metal1..TopMetal2 via
  stacks every ~12 um (30 on vdd, 49 on gnd): 0.0053 Ohm/um instead of 0.12 for the Metal1 alone.
  Along 600 um the bare rails would drop millivolts between blocks that must share a potential
  (the DAC's sources against the gate-line diode PD: 1 mV is 0.3 % of a source's current; a
  target's replica diode against its servo's replica TAR: 1 mV of V_be is 4 % of I_T). The
  extraction (2.5D CC) has no resistance: these drops are estimates, not simulated.
- Routing: tools/layout/grid_route.py (Python for speed; the Tcl version ran 30 us per node) on a
  0.5 um grid over the whole strip, Metal2 (vertical), Metal3 (horizontal), Metal4 (vertical),
  Metal5 (horizontal, not under the capacitors); wires 0.2 um, via pads 0.29 um (any two nets on
  neighbouring nodes keep the 0.21 um space), no stacked vias without a step (the minimum area),
  A* with negotiated congestion (nets share nodes at a rising cost until none do; 6..8 rounds).
  Supply stripes run on Metal1 into their rail; every other terminal is routed.
- Placement: rows filled to 598 um; items ordered by 16 rounds of barycentre moves (clique
  weights: a net of few terminals pulls hardest; the groups move as a whole, their members at
  their own places), the outputs pulled to the right end, en to the left, then spread over the
  width.
- Pins: isel, vtrim, itt (Metal4) and a gnd via stack (Metal4, 1.5 um) on the top edge near the
  right end (towards the column's and the RF core's ends); en (Metal3), vdd (the rail's end) and
  gnd (a Metal1 strap from the rail down to y 10..11) on the left edge, below the column's
  predecoder; a0..a7, c0..c5, t0..t3 on the bottom edge (Metal4), each where the router brought
  its net down (bias_pins.txt).

- bounding box **599.0 x 18.3 um = 10962 um2 = 0.0110 mm2** (the row-and-channel layout: 359.3 x
  147.6 um = 0.0530 mm2; first design 0.252 mm2).
- kit DRC (full deck, --no_density): **0**; kit LVS (deep, W/L/Nx compared, no series/parallel
  resistor merging): **match** (make bias-drc bias-lvs, one clean run; the LEF $(B)/lef/bias.lef:
  24 pins, lef_check 0 failed).
- extraction: klayout-pex 2.5D CC, MIM black-boxed: 3255 elements (107 nmos, 294 pmos fingers,
  14 npn13G2, 14 rppd, 4 rhigh, 5 cap_cmim, 2818 C), 24 min on the shared machine (load 13..16);
  the extracted view build/pex/bias_pex.spice reruns the wake, whole-top DNL and sleep/power
  benches (make bias-pex): all pass (table).
- layout step about 60 s (routing 30..40 s).

## Measured

Schematic (build/results/sch) and extracted view (build/results/pex); typ / slow / fast. The pex
column is the strip layout's (599 x 18.3 um; the row-and-channel layout's figures were the same
within 0.03 us of wake and 0.01 mW).

| figure | sch | pex |
|---|---|---|
| wake settling to 1/2 LSB, M = 255 (us) | 0.92 / 1.06 / 0.84 | 1.02 / 1.17 / 1.00 |
| sleep current (nA; slow is 125 C) | 0.16 / 5.6 / 0.52 | 0.18 / 5.6 / 0.54 |
| power at M = 255, whole tuner (mW) | 1.95 / 2.38 / 1.89 | 1.946 / 2.375 / 1.887 |
| DNL of the 12 carry classes, whole top (LSB) | 0.017 / 0.050 / 0.044 | 0.017 / 0.050 / 0.044 |
| DAC DNL over all 256 codes (LSB) | 0.017 / 0.049 / 0.044 | - |
| DAC INL, end-point (LSB) | 0.035 / 0.074 / 0.045 | - |
| non-monotonic codes (DAC, termination DAC) | 0, 0 at every corner | - |
| full scale I_DAC (uA; ideal 187.5 / 248.7 / 145.6) | 187.9 / 219.7 / 167.1 (+0.2 / -11.7 / +14.8 %) | - |
| I_T,eff at M = 255 (uA; ideal 3000 / 3980 / 2330) | 3023 / 3215 / 3132 | 3009 / 3203 / 3115 |
| \|Gamma\| error through the RF table, in its local LSB (max) | 1.9 / 59 / 88 | 1.1 / 61 / 86 |
| ... after a one-code gain calibration | 1.8 / 1.0 / 4.4 | 1.6 / 0.9 / 4.1 |
| Monte Carlo, 40 runs: worst \|DNL\| (LSB), non-monotonic runs | 0.207 / 0.152 / 0.268, 0 | - |
| Monte Carlo, 500 runs (typ, make mc): yield, worst, sigma(127->128) | 500/500, 0.335, 0.066 (hand 0.067) | - |
| line step 3.0 -> 3.6 -> 3.0 V: deviation / settled shift (LSB) | 18.5 / 21.0 / 18.2, 18.5 / 21.0 / 17.9 | - |
| line step: recovery to 1/2 LSB of the new value (us) | 0.10 / 0.25 / 0.07 | - |
| start-up, ramps 1 us / 100 us / 1 ms | started every time at every corner; 0.05 / 0.01 / 0.06 us after the 1 us ramp | - |

The full scale follows the rppd corner (+-10 %, +170 ppm/K). The transport current the selected
TAR gets against the ideal law: within 1 % at typ over all codes; at the corners the HBT model's
own corner (wcs/bcs series resistance, which the rppd R_s copies only in part) adds -8 % / +17 %
on top of the rppd's full-scale error: a gain error of |Gamma|, which the radar's magnitude
calibration takes out (the last row: what is left after calibrating the gain at one code).

## Tests

tests/block_bias.tcl (make test, make bias-test): 46 checks. Every bench and the layout flow (with
its planted layout faults, one job: 'tclsh tests/block_bias.tcl -layout') run in one pool, longest
first, two at a time (a new job starts when any ends). Short forms: wake, sleep and power at typ,
slow and fast; the whole top (24 codes, |Gamma| through the RF table), the 40-run Monte Carlo,
start-up ramps and the line step at typ (make bias: all of them at the three corners). Time:
237 s and 307 s in two runs on this shared machine (load 8..10; ngspice runs two threads
per job); the longest jobs are the layout flow with its faults, the 40-run Monte Carlo and the
start-up ramps. With the strip layout: 46 passed, 0 failed, 2966 s at a machine load of 15..22
(the layout job with its faults 536 s of it; the layout step alone takes about 60 s unloaded).
The LVS fault's bar now runs across the two pins' Metal4 stubs on the bottom edge. Faults caught: DAC segment 4 (32 units) at half width -> dnl (MC worst 17.1 LSB),
monotonic (3 of 3 runs), bias_top_dnl; start-up injector opened -> wake (never settles: 8.5 us);
the DAC gate line's sleep pull-up on ground -> sleep; a Metal1 sliver -> DRC; two pins shorted ->
LVS (no match). With MS cut the core still starts on a supply ramp (bias_startup passes: it leaves
the zero state through the ramp and leakage within the 10 us window), but not on a wake from sleep,
so the start-up fault is held by the wake row; the bias_startup row has no planted fault of its own
now (open: a fault that keeps the core in its zero state on a ramp).

## Known limits

- Area: 0.0110 mm2 (599.0 x 18.3 um), the whole tuner 0.0356 mm2 (cells/tuner/notes.md). What
  sets the height: P2 (2 um fingers, 3 um with the gate strip), P1 (5 um fingers, 6 um), the
  n-well's 0.62 + 0.62 um to the NMOS, N0 (the HBTs' 7.1 um PCells, 1.21 um from the n-well for
  their TRANS layer), two 0.9 um rails: 18.3 um. The width: P1 is 93 % full (the magnitude DAC's
  sources are 190 um of it), N0 92 %. Left as it is: N/P pairs of the logic are not abutted (the
  router joins them; P2 has room); source/drain stripes on the 0.5 um grid cost about 20 % of
  the short-channel devices' length.
- Rail drops are estimates: the extraction (2.5D CC) carries no resistance. With the TopMetal2
  straps the vdd and gnd rails are 0.0053 Ohm/um; the whole bias current (0.6..0.8 mA) spread
  along 600 um drops at most about 1 mV end to end, and the pairs that must share a potential sit
  side by side (the magnitude DAC's sources in one 190 um group; QR beside its replica TAR, R1
  beside Q1/Q2).
- Room left for schematic edits: P1 44 um (about 8 more W 4 L 5 fingers), N0 45 um, P2 216 um;
  a PMOS finger above 5 um or an NMOS finger above 6 um, or a fuller P1, stops the layout script
  with a message (a second P1 row would cost about 6 um of height, 0.004 mm2 of tuner area).
- Line regulation: the core's PMOS mirrors (P1/P2/P3, L = 2 um) and N4 are not cascoded;
  3.0 -> 3.6 V moves the full scale by about +3 % (18..21 LSB of |Gamma| at M = 255). Longer
  devices (L = 8 um, tried) only took it from 4.0 to 2.9 %: the fix is cascodes on the core's
  mirrors with a bias from the gate line.
- HBT mismatch (the kit: a flat 10 % area sigma) between the replica TAR, QR and the selected TAR
  is a per-cell gain error of |Gamma| (about 2.5 mV of V_be, 10 % of I_T); not held here (the
  brief: do not lean on HBT matching); the radar's calibration takes it per cell.
- The extracted view has no Monte Carlo (the Monte Carlo bench's DAC and target, bias_dac8 and
  bias_tgt, are not layout cells of their own): rows dnl/monotonic are held on the schematic.
- The Monte Carlo bench feeds the DAC's gate-line diode from a bench current source (the reference
  left out: its mismatch is a gain, and its operating point made every sweep point slow); the
  whole top with the reference is held at nominal by bias_top (12 carry classes).
- The steering block's on path is modelled in the benches as 8 kOhm (its rhigh isolation resistor
  is about 6.8 kOhm at typ); the output holds its current to about V_dd - 0.8 V (cascoded mirror),
  2.0 V at slow with 8 kOhm and 115 uA.
