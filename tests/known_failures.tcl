# Known failures of the design against the specification table, each with its reason and the
# issue that owns it. tests/run.tcl reports these as XFAIL; any other failing row is a FAIL, and a
# row listed here that passes is a FAIL too (the list must be kept current, never widened to pass).
#   {row view corner} reason
set known_failures {
}
