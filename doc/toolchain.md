# Tool notes kept by the project

- ngspice `echo` glues a variable to following text only with braces: `echo "MEAS x_{$k}_ff = $&v"`
  (`$k""_ff` or `$k\_ff` lose the text). Braces evaluate numerically: `05` prints as `5`.
- A vector made in an `op` plot is not visible after a later `ac` (new current plot): echo it before.
- ngspice prints some warnings (the HBT's NaN temperature warning at zero bias) on stderr while
  the measures go to stdout; the runner keeps them in separate files so that lines never interleave.
- The npn13G2 model: off capacitance at the emitter depends on the base's termination at 60 GHz:
  Nx = 2, base floating (high-Z feed) 2.07 fF, base AC-grounded 4.6 fF (typ).
- An ideal transconductor feeding a node through an inductor forces its AC current through the
  inductor: as a "servo" on an HBT base behind a choke it grounds the base at 60 GHz. Copy the
  replica voltage with an E source through the choke instead (DC exact, RF floating).
- A diode-connected npn13G2 at zero current with self-heating on stalls the operating point
  ("temperature limiting function received NaN"); keep replicas at >= 1 uA or selft=0.
- A selected cell at high current needs `.option noopiter` for the operating point to converge in
  the full line.
- `-param` values must follow the bench's own `.param` defaults (ngspice keeps the last); the
  runner inserts them just before `.control`.
- ngspice slows down with hundreds of plots in one run: `destroy all` after each.
- Vectors made with `let` before any analysis live in the constants plot and stay visible; ones
  made after an analysis vanish with that plot.
- In a noise run, `setplot previous` gives the spectrum plot (noise1) after the integrated one.
- The kit's KLayout PCell library (sg13g2_pycell_lib) writes preprocessed device modules to the
  temp folder under fixed names (`rfpmosHV_code_pre.py`) and deletes them after import: two PCell
  generations at once fail with FileNotFoundError. tools/layout/flowlib.tcl gives each run its own
  TMPDIR.
- Magic's Tcl has no `clock` command. A proc inside a namespace named like a Magic command
  (`paint`, `box`, `label`) is what that namespace's calls reach: cells/bias/layout.tcl once looped
  forever through its own `bl::paint`.
- Tcl is slow for a grid maze router (about 30 us per node expanded in a big A*): the bias core's
  router is Python (tools/layout/grid_route.py, run with the kit's python).
- Kit LVS, deep mode: a schematic subcircuit is flattened into its parent only when the layout has
  no cell of that name. The bias core draws its replica TARs flat, which matches alone but not in
  the tuner, where the RF core brings a layout cell `tar_unit`: the LVS netlists give the bias'
  instances a private copy (`bias_lvs_netlist.tcl -clone tar_unit:bias_tar_unit:bias*`).
- klayout-pex 2.5D CC writes no wiring resistance: rail drops are not in the extracted benches.
- The kit's DRC deck checks fill shapes: Activ fill 1..5 um wide, 0.42 apart; Metal fill >= 1 um,
  0.42 apart, 0.42 from metal; GatPoly fill 0.7..5, 0.8 apart, 0.18 end cap over Activ fill
  (GFil.j: the kit filler's GatPoly pattern assumes its own Activ pattern); TopMetal1 fill 5..10,
  3 apart; every fill coordinate on the 5 nm grid. Global minima on a finished tile: Activ 35 %,
  GatPoly 15 %, Metal1..5 35 %, TopMetal1 25 %.
