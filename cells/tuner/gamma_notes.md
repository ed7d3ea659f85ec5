# Tuner-level Gamma tables: method and figures

`tools/tuner_gamma.tcl CORNER -view sch|pex` (`make tuner-gamma`) rebuilds the Gamma(M,P) table of
the tuner with the two effects of the real blocks the RF core's table (`tools/rfcore.tcl`,
`views/gamma/<corner>.tsv`) leaves out, and reruns the use cases on it. Tables:
`views/gamma/tuner_<corner>.tsv` (schematic) and `views/gamma/tuner_pex_<corner>.tsv` (extracted),
same format as the RF core's (header, rows `M P re im`, 256 x 33, 60 GHz).

## Why this method (and not the whole tuner per point)

`benches/tuner_direct.spice` simulates the whole tuner at one (M,P): 10..30 s an operating point
here, so 256 x 33 points would take days. The RF core's per-P method (`tools/gamma.tcl`: Gamma is a
bilinear fraction of an admittance at node P and one at the termination node) stays exact as long
as the cell and line data carry what the real blocks do to them. The blocks enter in two ways
only, and both are linear or DC:

1. **Loading (small signal).** Every TAR base sees the steering column's output (isolation rhigh,
   switch node, pull-downs); the termination TAR's base sees the bias core's `itt` output directly.
   `benches/tuner_yout.spice` takes the blocks' own netlists (schematic or extracted) at the
   operating point, with ngspice's `sp` analysis at the bases (ports at outputs 1, 2, 3, 16, 17, 31,
   32 and btt; `sp` slows down steeply beyond about 8 ports, the other outputs are held by plain
   sources and take the nearest measured output's value), and gives Y_kk on and off. Each is put
   into the cell and line benches as a **bench model of the block**: one conductance (behind a DC
   block) and one capacitance to ground, fitted at 60 GHz. The fit residual over 57-64 GHz and the
   neighbouring outputs' mutual admittance (not modelled) are printed with the results.
2. **Law (DC).** `benches/tuner_law.spice` runs the bias core with the steering column and the TAR
   loads (the tuner's DC state without the line) and reads, per code, the base current the bias
   core really delivers through the steering column (`isel`, which includes the base network's
   current to the trim bus), the base voltage it sets and the transport current an ideal-law meter
   assigns to it; the termination output per code; the trim bus per trim code. One operating point
   per sampled code (magnitude 0 1 2 4 8 16 32 48 64 96 128 160 192 224 255, termination
   0 1 3 7 15 31 63, trim 0 1 2 4 8 15): a DC sweep of all codes through the servo loops took about
   25 min a corner and did not finish cleanly. Between samples the currents are interpolated in
   log I vs log code (both DACs are linear in current); the trim bus by the superposition of its
   four binary bits. The DAC's own DNL (<= 0.035 LSB, cells/bias/notes.md) is therefore not in the
   table. Checks printed with every run: M = 48 and 160 held out and compared with the
   interpolation of their neighbours (`tuner_law_interp_lsb`, LSB of the base current), trim code
   15 against the sum of its bits (`tuner_vtrim_sup_mv`).

Then `benches/tuner_cell.spice` (one TAR per state on its own port: off with the steering model,
plain off for the termination TAR, on fed by the real per-code current with the steering on-model,
termination fed by the real `itt` with the bias core's output model) and `benches/tuner_line.spice`
(the RF core on the ladder with the steering model on all 32 bases, trim bus at the bias core's own
voltages; per trim code and P a three-port Z matrix from `sp`, converted to exactly the records
`benches/rf_line.spice` gives: checked against rf_line to 5e-6) feed `tools/gamma.tcl` unchanged
(options `-cell -line -fdir -label`). The calibration (trim and termination codes) is picked again
as the radar would; when the trim code moves, the law is read again at the new code (the selected
base's current depends on the trim level through its base network).

Validation: `benches/tuner_direct.spice` (whole tuner netlist: bias core, steering, RF core on the
ladder; extracted: rfcore cells pex + steer pex + bias pex) at 8 (M,P) per corner at the table's
calibration codes; `tuner_valid_err` = largest |Gamma_table - Gamma_direct| at 60 GHz, row
`tuner_gamma_valid` (spec/rows_tuner_gamma.tcl, <= 0.005).

Use cases on the table: `tools/cancel.tcl` (both grids, 57-64 GHz with codes re-picked),
coverage from `tools/gamma.tcl`, noise with `benches/tuner_noise.spice` (whole tuner, `.noise` at
node A with the noiseless 50 Ohm port, cell 1 and 32 at the code whose transport current is nearest
1 mA, against B5 = 0). Results: `build/results_tuner/<view>/`; rows held by
`tclsh tools/check.tcl -results build/results_tuner -rows depth22,coverage,phase_mono,noise,tuner_gamma_valid`.

## Figures (60 GHz; views/gamma/tuner_*.tsv; build/results_tuner/<view>/)

Schematic view (`cells/bias/bias.spice`, `cells/steer/steer.spice`, `cells/rfcore/rfcore.spice` +
ladder):

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| calibration: trim / termination code (RF core table) | 4 / 28 (7 / 27) | 0 / 63 (0 / 51) | 14 / 11 (15 / 14) | 0..15 / 0..63 |
| steering loading per off cell at the emitter: dC_off / dG_off | +0.050 fF / +39.2 uS | +0.051 fF / +41.9 uS | +0.049 fF / +38.5 uS | - |
| bias core's itt output on btt (Y at 60 GHz, typ) | 0.59 mS + j 4.08 mS (10.8 fF) | | | - |
| law: I_T,eff(255) (ideal law) / M_eff(255) | 2562 uA (3000) / 218 | 2832 uA (3980) / 181 | 2500 uA (2330) / 274 | - |
| phase span / wrap gap | 348.7 / 11.32 deg | 355.5 / 4.52 deg | 348.9 / 11.07 deg | - |
| step ripple (largest deviation from the mean step) | 0.37 deg | 0.42 deg | 0.29 deg | - |
| widest phase gap (M = 48..128) | **11.62 deg** | **11.88 deg** | **11.55 deg** | <= 11.46 |
| depth, 22 dB grid, worst / median | **19.99** / 26.2 dB | **19.73** / 26.3 dB | **19.99** / 26.3 dB | >= 20 |
| depth, 19-25 dB grid, worst | 16.7 dB | 11.6 dB | 19.9 dB | report |
| depth 22 dB grid, worst over 57-64 GHz (codes re-picked) | 18.0 dB (57 GHz) | 18.2 dB (64 GHz) | 13.9 dB (57 GHz) | report |
| noise at node A, on (worse of P 1, 32, I_T ~ 1 mA) / off | 438 / 441 pV/rtHz | 508 / 511 | 382 / 390 | on <= off |
| table vs whole tuner, max \|dGamma\| (points) | 0.00072 (7) | 0.00024 (8) | 0.00047 (8) | <= 0.005 |
| RF core table vs the same whole-tuner points, typ | 0.0045 .. 0.0152 | | | - |
| bench-model fit residual over 57-64 GHz / neighbour mutual | 1.7 % / 4.5e-4 | 1.8 % / 5.6e-4 | 1.6 % / 4.3e-4 | - |
| law interpolation, held-out M = 48, 160 (LSB of I_sel) | 3.3 | 2.4 | 3.3 | - |
| run time (this machine, shared, 1 job) | 9.6 min (2 passes) | 4.6 min | 13.2 min (2 passes) | - |

The held-out check doubles the sample spacing around the held-out code, so it overstates the
interpolation error of the table itself; the direct points between samples (M = 200 between 192
and 224) agree to 4e-5 .. 4e-4.

Extracted view (build/pex/rfcore_cells_pex.spice on the ladder without wiring estimates,
build/steer/pex/steer_pex.spice, build/pex/bias_pex.spice: all three present, no fallback):

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| calibration: trim / termination (RF core pex table) | 2 / 23 (6 / 24) | 0 / 59 (0 / 48) | 14 / 10 (15 / 12) | - |
| steering loading per off cell: dC_off / dG_off | +0.075 fF / +39.8 uS | +0.075 fF / +42.7 uS | +0.071 fF / +39.0 uS | - |
| law: I_T,eff(255) / M_eff(255) | 2551 uA / 217 | 2823 uA / 181 | 2487 uA / 272 | - |
| span / step ripple | 348.5 deg / 0.53 | 356.5 deg / 0.67 | 348.7 deg / 0.38 | - |
| widest phase gap | **11.77 deg** | **12.17 deg** | **11.63 deg** | <= 11.46 |
| depth, 22 dB grid, worst / median | **19.92** / 26.3 dB | **19.62** / 26.2 dB | **19.93** / 26.2 dB | >= 20 |
| depth, 19-25 dB grid, worst | 17.2 dB | 12.0 dB | 19.9 dB | report |
| depth 22 dB grid over 57-64 GHz, worst | 18.1 dB (57) | 18.7 dB (64) | 13.5 dB (57) | report |
| noise on / off | 440 / 443 pV/rtHz | 510 / 513 | 383 / 391 | on <= off |
| table vs whole tuner, max \|dGamma\| (points) | 0.0021 (3) | 0.0016 (4) | 0.0014 (4) | <= 0.005 |
| bench-model fit residual / neighbour mutual | 0.6 % / 1.4e-4 | 0.6 % / 1.8e-4 | 0.6 % / 1.4e-4 | - |
| run time | 10.3 min | 11.0 min | 12.7 min | - |

The extracted direct check is larger than the schematic one because the table's on-cell
admittance is the schematic tar_unit's (as in tools/rfcore.tcl: the extraction's wiring is in the
line data) while the whole tuner carries the extracted cells. Points whose whole-tuner operating
point does not converge are left out and counted (typ sch: (200, 12); typ pex: one of four).

Rows (`tclsh tools/check.tcl -results build/results_tuner -rows depth22,coverage,phase_mono,noise,tuner_gamma_valid`):
depth22 FAIL (sch and pex, all corners), coverage FAIL (all), phase_mono PASS, noise PASS,
tuner_gamma_valid PASS.

### Why the 20 dB and the 11.46 deg rows fail at the tuner level (with numbers)

1. **The termination TAR's base is loaded by the bias core's termination output.** `itt` goes
   straight to `btt` (no isolation resistor, unlike the steering outputs): about 10.8 fF and
   0.59 mS at 60 GHz on a base that must float. The termination trim no longer reaches a match
   (slow: code 63, the top of its range) and the far-end reflection ripples the phase steps by
   0.29..0.42 deg (RF core table: 0.04 deg). What-if (`tuner_gamma.tcl -ttiso 1`, the steering's
   own on-state output admittance on btt instead, i.e. `itt` through the same rhigh as the
   steering): typ widest gap 11.38 deg, depth 20.13 dB (pass), ripple 0.12 deg; slow 11.61 deg,
   19.88 dB.
2. **The steering column's loading lengthens the line** (+0.05 fF and +40 uS per off cell at the
   emitter: +0.8 % node capacitance). The trim absorbs it where it has room (typ 7 -> 4, fast
   15 -> 14), but at slow the trim is already at code 0 and can only add capacitance: the span goes
   from 353.5 (RF core table) to 355.5 deg and the mean step to 11.47 deg, above the window
   before any ripple. l_s was not changed (other helpers are laying out the blocks).
3. **The DAC law's gain** (I_T,eff(255) 0.71 x the ideal law at slow, 1.07 x at fast) does not move
   the 22 dB depth (the codes re-pick) but limits the 19-25 dB grid at slow (|Gamma| at M = 255:
   0.202 at P = 1, 0.154 at P = 32; 19 dB isolation needs about 0.22).

Fixes (not made here: they change other blocks): an rhigh isolation resistor between `itt` and the
termination TAR's base (as the steering has); a trim range reaching below the present code 0 (or
l_s shortened by about 0.5 %) for the slow corner; the bias core's full scale at slow.

## CI test (tests/block_gamma.tcl, make tuner-gamma-test; part of make test)

About 2.5 min here (152 s with one simulation at a time beside other jobs). On the committed
schematic tables: the table against the whole tuner at (96, 8) and (255, 24) per corner; depth over
the 22 dB grid and the coverage read from the table, per corner, the known tuner-level failures
listed with their reasons in tests/known_failures.tcl (known_failures_tuner: XFAIL; a listed row
that passes fails the test). Planted faults (copies under build/faults/gamma): steering output 8
left floating (the whole tuner then has no DC operating point: the check fails), the DAC law
scaled 0.8 (gate-line diode 160 units: |dGamma| 0.0197 at (255, 24) > 0.005), phase state 16
duplicated onto 17 in a copy of the table (gap 22.2 deg, 4 wrong-sign steps).
A shorted isolation resistor in one steering row moves Gamma at its cell by only about 0.005
(typ, (96, 8)): not a fault this check can be asked to catch.

## What is left
- The two causes above (termination output isolation; trim range / span at slow) are design
  changes in the bias core or the RF core, owners issue 4/6; the tables will need rebuilding after.
- The extracted direct check uses 4 points (the extracted whole tuner is about 2 min an operating
  point here); the schematic 8.
- M = 0 with a cell selected is the real code-0 state (the bias core's code-0 current), not the
  tuner-off state; |Gamma| is not monotonic in M at the lowest codes (M <= 4) where the on cell's
  Delta first cancels the off-state reflection (gamma_mono_fail 22 typ sch): physical, reported.
