# Checker cases

Result folders written by hand to hold `tools/check.tcl` to its contract (tests/run.tcl):

| folder | what it plants | checker must |
|---|---|---|
| good | coff and depth22 rows inside their limits at typ/slow/fast (sch and pex) | pass, exit 0 |
| bad_limit | coff ratio 1.20 at slow | FAIL the row, exit 1 |
| bad_edge | coff ratio exactly 1.0 on a strict `<` row | FAIL the row, exit 1 |
| bad_missing | slow corner missing | FAIL (MISSING), exit 1 |
| bad_malformed | `name value` without `=` | one error line, exit 2 |
| bad_corner | result file for corner `warm` | one error line, exit 2 |
| bad_measure | misspelt measure name | one error line, exit 2 |
| bad_nan | value `nan` | one error line, exit 2 |
