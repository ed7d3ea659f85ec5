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

Generated from the schematic: the Magic script flattens cells/bias/bias.spice, makes every MOS
with the kit generator (guard ring, gates contacted top and bottom, at most 16 fingers per device
cell), takes npn13G2/rppd/cmim from the kit's KLayout PCells and the replica TARs from the RF core's
own tar_unit cell. Rows with a channel above each (one Metal3 track per net, 0.7 um pitch, tracks
shared by nets whose x ranges do not overlap), Metal2 drops, Metal4 spines where a net's terminals
are (supplies: wide spines at the right edge). Floor plan, bottom to top: the ground-rail group
(NMOS, HBTs, resistors), the supply-rail group (PMOS, the DAC's sources and switch pairs last, in
the order S7 S5 S3 S1 [b4 .. b0] S2 S4 S6 so that a linear gradient along the row moves the
segments' mean by at most half a segment pitch from the centre), and a rail-less top row with
the MIM capacitors and the two replica TARs (their pins drop into the channel below, kept 0.8 um
clear of the drops from the row below). Each group is sorted by height (rows of like heights,
filled to 349 um), then each row is ordered by a few rounds of barycentre ordering (items by the
mean x of their nets' other terminals: the NMOS and PMOS halves of a gate, in different rows,
line up and their tracks stay short). Pins: vdd, gnd, en, a0..a7, c0..c5, t0..t3 on the bottom
edge (Metal4 spine ends); isel, itt, vtrim on the left edge (Metal3, their track in the highest
channel they use), towards the steering column and the RF core.

- bounding box 359.3 x 147.6 um = 0.0530 mm2 (first design 532.6 x 472.8 um = 0.252 mm2). The
  floor plan's slot at the RF core's end (width <= 360 um, height <= 38 um, 13700 um2) is not
  met: height 147.6 um, 3.9x the slot's area. Where it goes (build/layout/magic_bias.log, AREA
  lines): the items' own boxes add up to 15100 um2, more than the slot on their own -- PMOS
  (mirrors, OTAs, switches, logic) 6400, MIM 2950, NMOS 2240, the DAC's sources 1750, the two TARs
  880, HBTs 590, resistors 290 -- each MOS carries its own guard ring (the generator's ring and
  the rail strap are about 2.5 um on each side: a W 1 um logic device is 3.5 x 4 um), rows are as
  tall as their tallest item (row fill 56 %), and the 79 channel tracks take 65 um of the height.
- kit DRC (full deck, --no_density): 0; kit LVS (deep, W/L/Nx compared, no series/parallel
  resistor merging): match.
- extraction: klayout-pex 2.5D CC, MIM black-boxed, 3252 elements, 9 min; the extracted view
  build/pex/bias_pex.spice reruns the wake, whole-top DNL and sleep/power benches.

## Measured

Schematic (build/results/sch) and extracted view (build/results/pex); typ / slow / fast.

| figure | sch | pex |
|---|---|---|
| wake settling to 1/2 LSB, M = 255 (us) | 0.92 / 1.06 / 0.84 | 0.99 / 1.14 / 1.02 |
| sleep current (nA; slow is 125 C) | 0.16 / 5.6 / 0.52 | 0.18 / 5.6 / 0.54 |
| power at M = 255, whole tuner (mW) | 1.95 / 2.38 / 1.89 | 1.95 / 2.37 / 1.89 |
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
per job); the longest jobs are the layout flow with its faults (about 100 s), the 40-run Monte
Carlo and the start-up ramps. Faults caught: DAC segment 4 (32 units) at half width -> dnl (MC worst 17.1 LSB),
monotonic (3 of 3 runs), bias_top_dnl; start-up injector opened -> wake (never settles: 8.5 us);
the DAC gate line's sleep pull-up on ground -> sleep; a Metal1 sliver -> DRC; two pins shorted ->
LVS (no match). With MS cut the core still starts on a supply ramp (bias_startup passes: it leaves
the zero state through the ramp and leakage within the 10 us window), but not on a wake from sleep,
so the start-up fault is held by the wake row; the bias_startup row has no planted fault of its own
now (open: a fault that keeps the core in its zero state on a ramp).

## Known limits

- Area: 0.053 mm2 (359.3 x 147.6 um), down from 0.252 mm2; the floor plan's 360 x 38 um slot
  (13700 um2) at the RF core's end is not met. The circuit side is done: gate area 2.5 um2 per LSB
  (segmented DAC), a 32-unit gate-line diode, 12 um tall MIMs. What is left is the layout style:
  the items' own boxes already add up to 15100 um2 (per-device guard rings from the kit
  generator: a W 1 um logic device is 3.5 x 4 um; about 300 MOS items), rows are as tall as their
  tallest item (56 % filled), and one Metal3 track per net and channel takes 65 um of the height.
  To reach the slot: devices without their own rings in shared wells (one n-well per PMOS row, tap
  strips: roughly halves the MOS boxes), the CMOS gates as abutted N/P pairs (the logic's nets stop
  crossing rows), routing on two layers over the devices instead of channels, and the MIM
  capacitors (2950 um2 of boxes) over the MOS rows (Metal5/TopMetal1 only). A 38 um tall strip then
  holds about three device rows.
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
