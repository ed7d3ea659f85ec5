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
