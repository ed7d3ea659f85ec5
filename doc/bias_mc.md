# Magnitude DAC Monte Carlo (issue 4, `make mc`)

Bench benches/bias_mc.spice (bias_mc, corner typ, view sch, mismatch models), the kit's mismatch model sections on every device,
fixed seed. Per run: |DNL| of the twelve carry classes of the segmented 8-bit DAC (0->1,
1->2, 3->4, 7->8, 15->16 and the seven segment carries 32k-1 -> 32k; every code step switches
sources in the pattern of one of them; the position-dependent part is systematic and held over
all 256 codes by benches/bias_dc.spice, about 0.02 LSB).
Written by tools/bias_mc_report.tcl; the table of runs stays in build/.

| figure | value |
|---|---|
| runs | 500 |
| yield (every carry \|DNL\| < 0.5 LSB, monotonic) | 500 / 500 = 100.0 % |
| non-monotonic runs | 0 |
| worst \|DNL\| per run: mean / median / 90 % / 99 % / max | 0.117 / 0.110 / 0.169 / 0.250 / 0.335 LSB |
| DNL of 127 -> 128 (segment 4 carry): mean / sigma | -0.004 / 0.066 LSB |
| hand analysis (hand/bias.tcl): sigma of a segment carry | 0.067 LSB |

Distribution of the worst \|DNL\| per run:

| \|DNL\| (LSB) | runs |
|---|---|
| 0 .. 0.05 | 5 |
| 0.05 .. 0.1 | 184 |
| 0.1 .. 0.15 | 215 |
| 0.15 .. 0.2 | 72 |
| 0.2 .. 0.25 | 19 |
| 0.25 .. 0.3 | 3 |
| 0.3 .. 0.35 | 2 |
| 0.35 .. 0.4 | 0 |
| 0.4 .. 0.5 | 0 |
| 0.5 ..  | 0 |
