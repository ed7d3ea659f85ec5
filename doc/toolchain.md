# Tool notes kept by the project

- ngspice `echo` glues a variable to following text only with braces: `echo "MEAS x_{$k}_ff = $&v"`
  (`$k""_ff` or `$k\_ff` lose the text). Braces evaluate numerically: `05` prints as `5`.
- A vector made in an `op` plot is not visible after a later `ac` (new current plot): echo it before.
- ngspice prints some warnings (the HBT's NaN temperature warning at zero bias) on stderr while
  the measures go to stdout; the runner keeps them in separate files so that lines never interleave.
- The npn13G2 model: off capacitance at the emitter depends on the base's termination at 60 GHz:
  Nx = 2, base floating (high-Z feed) 2.07 fF, base AC-grounded 4.6 fF (typ).
