# Known failures of the design against the specification table, each with its reason and the
# issue that owns it. tests/run.tcl reports these as XFAIL; any other failing row is a FAIL, and a
# row listed here that passes is a FAIL too (the list must be kept current, never widened to pass).
#   {row view corner} reason
set known_failures {
}

# Tuner-level rows (tests/block_gamma.tcl, the tuner-level tables views/gamma/tuner_<corner>.tsv
# with the real bias core's law and the steering column's loading; cells/tuner/gamma_notes.md).
# Reported there as XFAIL; a listed row that passes fails the test.
#   {row view corner} reason
set known_failures_tuner {
    {depth22 sch typ}   "19.99 dB: the widest phase gap (11.62 deg) exceeds the 20 dB window; the bias core's termination output (itt, about 10.8 fF and 0.59 mS at 60 GHz) sits on the termination TAR's base without isolation and the far-end reflection ripples the steps by +-0.37 deg (with the output isolated like the steering's: 11.38 deg, 20.13 dB). Owner: issue 6 (bias core / RF core interface)"
    {depth22 sch slow}  "19.73 dB: span 355.5 deg with the trim at its floor (code 0: the steering adds 0.05 fF per off cell and the trim can only add C) and the termination code at its top (63); widest gap 11.88 deg (11.61 with the termination output isolated). Owner: issue 6"
    {depth22 sch fast}  "19.99 dB: widest gap 11.55 deg, step ripple from the termination output's loading as at typ. Owner: issue 6"
    {coverage sch typ}  "widest gap 11.62 deg > 11.46 (see depth22 typ)"
    {coverage sch slow} "widest gap 11.88 deg > 11.46 (see depth22 slow)"
    {coverage sch fast} "widest gap 11.55 deg > 11.46 (see depth22 fast)"
}
