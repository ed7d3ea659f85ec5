# Magnitude DAC Monte Carlo (issue 4, `make mc`)

Bench benches/bias_mc.spice (bias_mc, corner typ, view sch, mismatch models), the kit's mismatch model sections on every device,
fixed seed. Per run: |DNL| of the eight major-carry classes of the 8-bit binary DAC (every
code step flips bits in the pattern of one of them; the position-dependent part is
systematic and held over all 256 codes by benches/bias_dc.spice, about 0.02 LSB).
Written by tools/bias_mc_report.tcl; the table of runs stays in build/.

| figure | value |
|---|---|
| runs | 500 |
| yield (every carry \|DNL\| < 0.5 LSB, monotonic) | 500 / 500 = 100.0 % |
| non-monotonic runs | 0 |
| worst \|DNL\| per run: mean / median / 90 % / 99 % / max | 0.088 / 0.077 / 0.148 / 0.224 / 0.257 LSB |
| DNL of 127 -> 128: mean / sigma | +0.001 / 0.081 LSB |
| hand analysis (hand/bias.tcl): sigma of 127 -> 128 | 0.079 LSB |

Distribution of the worst \|DNL\| per run:

| \|DNL\| (LSB) | runs |
|---|---|
| 0 .. 0.05 | 93 |
| 0.05 .. 0.1 | 247 |
| 0.1 .. 0.15 | 112 |
| 0.15 .. 0.2 | 33 |
| 0.2 .. 0.25 | 14 |
| 0.25 .. 0.3 | 1 |
| 0.3 .. 0.35 | 0 |
| 0.35 .. 0.4 | 0 |
| 0.4 .. 0.5 | 0 |
| 0.5 ..  | 0 |
