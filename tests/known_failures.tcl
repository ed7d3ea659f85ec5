# Known failures of the design against the specification table, each with its reason and the
# issue that owns it. tests/run.tcl reports these as XFAIL; any other failing row is a FAIL, and a
# row listed here that passes is a FAIL too (the list must be kept current, never widened to pass).
#   {row view corner} reason
set known_failures {
    {depth22 sch fast}  "issue 3: the off-capacitance trim runs out at the fast corner (trim 15 = 0.75 V at -40 C); the span reaches 346.7..347.5 deg, below the 348.5 deg window, and slow already sits at trim 0. Going past 0.75 V adds 0.03 fF for 2x the conductance. Needs a second trim (line DC level or a varactor per node)."
    {depth22 pex fast}  "issue 3: as depth22 sch fast (extracted)"
    {coverage sch fast} "issue 3: the same cause: wrap-around gap 12.5 deg at the fast corner"
    {coverage pex fast} "issue 3: the same cause: wrap-around gap 13.3 deg at the fast corner (extracted)"
}
