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

## Figures

(filled from the runs below)
