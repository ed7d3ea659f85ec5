# Phase decoder and bias steering (`steer`, issue 5)

Schematic `cells/steer/steer.spice`, layout script `cells/steer/layout.tcl`, flow
`tools/layout/steer_flow.tcl`, benches `benches/steer_onehot.spice` and
`benches/steer_switch.spice`, rows and measures `spec/rows_steer.tcl`, make rules `mk/steer.mk`,
tests `tests/block_steer.tcl`. Numbers below are from `tclsh tests/block_steer.tcl` (short form);
they are regenerated under `build/results/{sch,pex,layout}/steer_*`.

## What it does

Inputs B0..B5 (pins `bit0..bit5`; `B1` would be the same LVS/SPICE node as output `b1`) and the
global enable `en`. With `en = 1` and B5 = 1 the bias core's current `isel` goes into TAR base
`b<P>`, P = (B4..B0) + 1; with B5 = 0 or `en = 0` into no cell (the tuner is the 50 Ohm match
through R_T) but into an on-chip dummy load, so the bias core stays in regulation. Every off
output is held at the trim level `vtrim` (the RF core's off state, issue 5: "ground, or the
span-trim voltage if the RF core uses one"). One 3.3 V supply, sg13_hv devices only, no ideal
element, no standard cell.

### Input levels
3.3 V CMOS. The input inverters (pmos 2 um / nmos 1 um) switch at 1.55 V (typ), 1.45 V (slow,
3.0 V), 1.67 V (fast, 3.6 V); the unity-gain points span 1.21..1.91 V over the three corners, so
the inputs accept low <= 1.0 V and high >= 2.1 V. No level shifter: the tuner has a single 3.3 V
supply and every control pin it has (EN and A0-A7 of the bias core, `cells/bias/bias.spice`, the
trim bits, B0-B5 here) is a 3.3 V CMOS input; a host in 1.2 V logic drives them through its own
3.3 V I/O, as it does for the bias core. A 1.2 V input would need a 1.2 V supply pin on the tuner
(issue 6's pin list has none).

### Circuit (per output, `steer_row`)
- `h = NOR2(na_i, nb_j)` of the active-low predecoder lines (code = i + 4 j); its pull-downs are
  weak (nmos 0.5/8): `h` rises in about 1 ns when the row is selected, falls over several ns when
  it is deselected.
- `g = INV(h)` with a weak pull-up (pmos 0.5/8): falls fast, rises slowly.
- Transmission gate `isel -> s`: pmos 6u/0.4 (gate `g`), nmos 1u/0.45 (gate `h`): it closes
  within about 1 ns and opens over several ns.
- Pull-down pair `s -> vtrim`: two nmos 1u/0.45 in parallel with gates `na_i`, `nb_j` (straight
  from the predecoder): on as soon as the row is deselected, off as soon as it is selected.
- Series isolation resistor `s -> b<k>`: kit rhigh 0.5 x 2 um (6.8 kOhm typ, 6.7 slow, 6.0 fast): it keeps
  the switch node's capacitance off the TAR base at 60 GHz.

Order of a code change: the old row's pull-down turns on at once and empties the old cell's base
into `vtrim` while the old gate still conducts (so `isel` is never left floating: it dumps into
`vtrim` for a few ns); the new row's gate closes within about 1 ns; the old gate then opens
slowly and the current moves to the new cell: the old cell's current has mostly gone when the new
one's rises, and the two together stay below full scale (table).
Why this and not a plain make-before-break: the first versions (transmission gates or pmos
switches driven straight by the decoder, as in the earlier session's schematic, and timed gates
without the pull-downs) let two cells together take 1.3..1.5 times full scale for a few ns at a
code change (several times full scale at the base pins): the `isel` node (33 switch drains)
swings between the old cell's and the new cell's base voltage and dumps its charge into the new
cell, the old cell's base keeps conducting on its stored charge, and a saturated pmos switch
makes `isel` follow its gate. Holding the deselected switch node at `vtrim` and timing the gates
removes these.

`steer_dummy` (B5 = 0 or `en = 0`): the same gate and resistor into a diode-connected nmos
(3 x 1 um / 0.45). `steer_pre`: input inverters, `act = en AND bit5`, 4 NAND3 (bit0, bit1, act)
and 8 NAND3 (bit2..bit4) giving `na0..3`, `nb0..7`. All gates pmos 2 um / 0.4, nmos 1..3 um / 0.45.

## Figures (schematic; extracted where stated)
Extracted view: the compact layout (604.2 x 19.9 um), klayout-pex halo 0.3 um, parallel fingers
merged, whole one-hot bench (make steer-pex) at typ, slow, fast.

Full scale I_B(FS) (base current of a TAR at M = 255, replica law as in the RF benches) and LSB:
36.3 uA / 142 nA (typ), 184.8 uA / 725 nA (slow), 9.88 uA / 38.7 nA (fast).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| one-hot errors, 64 codes en = 1 + en = 0 codes, sch / pex | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| steering error (LSB), sch and pex | 0.0087 | 0.0027 | 0.032 | <= 0.25 |
| decoder leakage into the 31 off cells at 125 C (LSB at 125 C) | 5.1e-9 (pex 5.0e-9) | 2.8e-9 (pex 2.8e-9) | 1.6e-8 (pex 1.6e-8) | < 0.25 |
| off cells' own base current at the trim level, 125 C (nA, from vtrim) | 58.7 | 60.2 | 57.0 | reported |
| decoder supply current, code held (nA) | 0.089 | 3.46 | 0.50 | reported |
| decoder supply current asleep, corner temperature (nA) | 0.040 | 2.91 | 0.34 | reported |
| decoder supply current asleep, 125 C (nA), sch and pex | 9.3 | 3.9 | 34.3 | <= 100 |
| code change: two cells together, peak (FS) | 0.64 | 0.73 | 0.96 | <= 1.0 |
| code change: second cell, peak (FS) | 0.08 | 0.15 | 0.16 | reported |
| code change: one cell, peak (FS; settling overshoot) | 1.033 | 1.008 | 1.000 | reported |
| code change: base-pin currents incl. charging, peak (FS) | 1.42 | 1.06 | 3.13 | reported |
| settling of the steered current to 1/2 LSB (ns, worst change) | 19.4 | 20.3 | 20.1 | <= 50 |
| charge from vdd per code change (pC) | 3.36 | 2.69 | 3.95 | reported |
| peak supply current during a change (mA) | 3.12 | 1.75 | 5.16 | reported |
| highest isel voltage at full scale (V; bias core compliance) | 1.30 | 2.43 | 0.99 | reported |

Switching current: 3..4 pC per code change, i.e. 3..4 uA average at one code change per
microsecond; between changes and asleep the decoder draws only leakage (static CMOS, no
reference, no bias). The settling numbers: 11..12.5 ns for neighbouring and far changes with
simultaneous input edges, about 20 ns for the far change with the six input edges 1 ns apart
(intermediate codes pass; their rows open briefly and dump into `vtrim`).

### How it was measured
- `steer_onehot` (DC): the real `tar_unit` at every output, trim bus 0.40 V, the bias core's
  output an ideal current source with a clamp diode at the supply; Gray-order DC sweeps (one input
  bit changes per step) of all 64 codes with `en = 1`, every 8th code with `en = 0`, 4 selected
  codes at 1 LSB, at 125 C with full scale and with zero current (the leakage is the change of
  the off cells' currents when the bias current is switched on: what the off cells draw at the
  trim level comes from `vtrim`, not from the DAC), every 8th code asleep at 125 C.
  `-param ustep=1` (make steer-long) runs every code in every run. `-param quick=1..4` runs parts
  (tests/block_steer.tcl: quick=1, the 64 codes with en = 1, on the extracted view; quick=4, all
  the rest, on the schematic); a part prints only the measures it made.
- `steer_switch` (transient, M = 255): far (P1 <-> P32), neighbouring with six bits changing
  (P16 <-> P17), B5 off and on, and a far change with skewed input edges. "Two cells take
  current" is judged on each cell's DC base current at its instantaneous base voltage (a fitted
  DC characteristic of `tar_unit`; charging current of the base excluded: it does not bias the
  cell); the raw pin currents including charging are reported beside it (`steer_pin_peak_fs`):
  their excursions over full scale are capacitive (the isel node and the switch gates) and last
  well under 1 ns.
- Solver notes: KLU (twice as fast here), `rshunt = 1e15` (lets the 125 C operating point
  converge with KLU; at most about 5 pA on the supply current); Gear integration in the transient.

## Layout
`cells/steer/layout.tcl` (Magic): one layout cell per schematic subcircuit (hierarchical LVS).
MOS from Magic's kit generator (guard 0, gates joined, no gate via, no source/drain Metal2; nine
variants, each generated once as `steer_d_*` and checked against its expected size), rhigh from
the kit PCell (`gen_pcells.py`, cell `steer_r`, at the row's top edge under the output). Taps,
wells, wiring by the script. Frame: the cell's origin is output 1 (x) and the rows' bottom edge
(y); output k at x = (k-1) l_s, so the origin goes on TAR cell 1's base (node 1 of the line;
`steer_x_b1_um` = 0 in the layout result).
- `steer_row`: l_s x 13.6 um (`spec/design.tcl ls_um` = 16.08 um), rows abut (gnd and vdd rails,
  NWell run through). Output `b<k>` on Metal2 at the top edge (the column's top edge).
- No bus band: the 14 bus lines (na0..3, nb0..7, isel, vtrim) run on Metal4 over the rows, 0.2 um
  wide at a 0.42 um pitch, y = 0.4 .. 6.7 um. Each row reaches its four lines with a Via2 + Via3
  stack on its own Metal2 pin lines (na x 2.0, nb 5.05, vtrim 10.45, isel 10.95); the slots are
  where those points are free in the row's Metal3 (vtrim only at y 3.34, isel on its own strap at
  4.18; nb not at 2.08/2.5, next to the row's na strap; a slot within 0.45 um of a pin line's own
  Via2 lands on that strap with a Via3 alone). isel and vtrim run over the whole column.
- `steer_dummy` (l_s x 13.6) left of row 1; `steer_pre` left of it, under the line's lead
  (x = -103.7 .. -30.2 um from output 1): two gate rows, the lower one (pins up) below the rows'
  frame, the upper one (flipped, pins down) level with the rows, a Metal3 channel between them
  on the same 0.42 um grid. A small greedy router in the script (`stl::route`) assigns the
  tracks: nets in order of their left end, Metal3 0.21 um apart on a track, facing Metal2 stubs
  of the two rows kept 0.21 um apart; the outputs na/nb take a Metal4 slot of their group at their
  pin (Via3 on the pad) and run on into the column; `act` goes on Metal3 to the dummy. The upper
  row's offset is the first for which the router gets through.
- Size: 604.24 x 19.94 um (12049 um2; was 604.2 x 38.2 um, 23049 um2). The height is the
  predecoder's: two gate rows of 6.6 um and a 6.4 um channel (19.6 um, plus the kit's
  thick-oxide layer 0.17 um past the devices at both edges); the switch column alone is 13.6 um
  (13.94 um with the thick oxide). Widths: rows 514.6 um (x -14.15 .. 500.4), dummy 16.1 um,
  predecoder 73.5 um.
- Pins: `b1..b32` Metal2 at the top edge; `bit0..5`, `en` Metal3 at the left edge; `isel`,
  `vtrim` Metal4 at the left edge (the bus runs along the whole column, its right end at
  x = 500.4 um is open for the bias core); `vdd`, `gnd` Metal1 on the predecoder's lower rails at
  the left edge (`gnd` also the bottom edge). The flow checks the places from the pin labels
  (outputs within 0.5 um of the top edge, inputs of the left or bottom edge) besides the pitch.
- KLayout kit DRC, full deck, `--no_density`: 0. KLayout kit LVS (deep, sizes compared, strict
  top ports): match.
- Extraction: klayout-pex 2.5D CC with a 0.3 um halo (758 MOS fingers, 33 rhigh with the kit's
  `postsim=1`, 2055 capacitors; about 110 s). The halo bounds the lateral couplings (every overlap
  capacitance is kept); 0.3 um holds the nearest neighbours at the layout's 0.21..0.22 um
  spacings: isel's capacitance in all is 177 fF (1 um halo: 200 fF and twice the time, the Metal4
  bus over the rows making many fringe pairs; 0.5 um: 181 fF; 0.2 um: 137 fF). The extracted view feeds DC
  benches only, where the capacitances do not enter. kpex's netlist is wrapped by port name
  (`build/steer/pex/steer_pex.spice`, subckt `steer`); kpex lists every finger as a device, the
  wrapper merges parallel fingers (same gate, bulk, L and source/drain nets) into one device with
  ng and w summed, as the kit's LVS does, and checks that this gives the schematic's 426 MOS: the
  one-hot run on the extracted view then takes as long as on the schematic (43 s instead of 95 s
  at typ). The one-hot bench on it: 0 errors at typ, slow, fast over all 64 codes with en = 1;
  steering error as on the schematic. The code-change transient is held on the schematic only
  (rows `steer_overlap`, `steer_settle`: views sch).

## Planted faults (tests/block_steer.tcl, copies under build/faults/steer)
One for every check the block holds; each is also printed as a FAULT line for the fault summary
(tests/faultlib.tcl):
- Netlist, outputs b5 and b6 shorted (row 6 drives b5): one-hot check fails (2 codes) and the
  steering-error check fails (255 LSB: the whole current lands in the wrong cell). Issue 7's
  `decoder_short`.
- Layout, the same short (a Metal2 bar across the b5 and b6 pins): LVS fails (2 nets unresolved).
- A static path asleep (the dummy's weak pull-down gate on vdd): steer_sleep fails (14 uA).
- A conducting off switch (row 6's nmos switch gate on vdd): steer_leak fails (3.1 LSB; the
  one-hot and steering-error checks fail too).
- No pull-down to vtrim in any row: steer_overlap fails (two cells together 1.17 FS over the
  whole sequence; the test runs the first change alone, `-param quick=1` of steer_switch: 1.045 FS).
- A slow row selection (the row NOR's pmos 0.3/6 instead of 2/0.4): steer_settle fails (63 ns;
  61.5 ns on the first change); the single-cell peak rises to 3.6 FS (the isel node floats
  before the new gate closes).
- A Metal2 line 0.1 um wide in a copy of the layout: DRC fails (M2.a, M2.d).
- A Metal2 shape above the outputs in a copy of the layout: the flow's pin-place check fails (the
  outputs are no longer at the top edge).

## Test run time
`tclsh tests/block_steer.tcl` from a state without any steer result, two jobs at once
(single-threaded ngspice) on this machine shared with other work: 291 s with a load of about 10
on its 8 threads, 334 s at 13..14, 430 s at 15 (it was 632 s). The run is CPU-bound: the jobs add up
to twice the wall time (about 560 s of job time at load 10, 850 s at load 15), so on two free
cores it would take about half the job time (not measured: the machine was never free; at load 10
that half is 280 s, and the jobs run slower under load). Job times at load 10:
layout 3 s; kit DRC + LVS 44 s; klayout-pex 107 s (halo 0.2 um then; the critical path: the extracted view's
three one-hot runs follow it, 40, 58, 44 s); the schematic's one-hot rest-runs 22, 28, 19 s;
the code-change transient at fast 36 s; planted faults: the netlist short 42 s (all 64 codes),
sleep 9 s, leak 12 s, no pull-down and slow gate 33 s each (24 s each on the first change alone,
as now), LVS 7 s, DRC on steer_row 21 s, pin places < 1 s. What brought it down:
- the extracted netlist's parallel fingers merged (426 devices instead of 758): the 64-code run on
  the extracted view 40..58 s instead of 90..110 s;
- the 64 codes with en = 1 run on the extracted view only; the schematic runs the other parts of
  the bench (`-param quick=4`, every 16th code): 20..28 s instead of 60..70 s;
- extraction halo 0.3 um (about 110 s; 1 um: about 220 s with this layout);
- the code-change transient at fast only (the smallest margin; the planted faults run it at typ);
- the planted DRC fault checked on the row cell alone, the code-change faults on the first change.
After the test alone, `make check` reads the figures the test did not make as MISSING (steer_leak
and steer_sleep on the extracted view, steer_overlap and steer_settle at typ and slow): `make
steer` and `make steer-pex` make them. Still CPU-bound by the one-hot DC sweeps: about half of the codes need gmin stepping (a code change
moves two TAR bases by 0.5 V), which no solver option tried (itl2, gmin, gminsteps, rshunt, a
finer sweep with ramped inputs) avoided.

## For the integration (issue 6)
- The isolation resistor sits in the switch column: the wire from `b<k>` to the TAR base adds its
  capacitance straight at the base. The RF core's base must float at 60 GHz (cells/tar notes); the
  wire should be short, or the resistor moved next to the TAR.
- `vtrim` takes the old row's dump for a few ns at every code change (up to I_B(FS), below
  2 pC at slow) and the off cells' junction current at 125 C (about 60 nA): the bias core's trim
  output is low impedance and decoupled, which this needs.
- `isel` needs up to 2.43 V at slow (3.0 V supply): 0.57 V left for the bias core's output device.
- Pins: `bit0..5`, `en` on Metal3 and `isel`, `vtrim` on Metal4 at the left edge (the isel/vtrim
  bus also open at the right end, x = 500.4 um, for the bias core); `vdd`, `gnd` on Metal1 at the
  left edge; `b1..b32` on Metal2 at the top edge, output k at x = (k-1) l_s from the cell's
  origin (`steer_x_b1_um`): place the origin on TAR cell 1's base. The predecoder sits under
  the line's 105 um lead (x >= -103.7 um).
