# Glancel: 60 GHz leakage-cancelling impedance tuner, IHP SG13G2 - datasheet

Written by tools/datasheet.tcl (make datasheet) from the flow's results; do not edit by hand.
Source revision 68f6e3f; RF figures from the **extracted view** at typ, slow, fast. Corners: typ =
tt/typ models, 3.3 V, 27 C; slow = ss/wcs, 3.0 V, 125 C; fast = ff/bcs, 3.6 V, -40 C.

A one-port that terminates the coupled port of the radar's rat-race coupler and reflects a phasor
Gamma(M,P) that cancels the TX leakage at the RX input: 32 reverse-saturated npn13G2 TAR cells on
a TopMetal2 line (phase P, 32 states), an 8-bit bias DAC (magnitude M), a bias core that sleeps
between bursts.

## Pins
From cells/tuner/tuner.spice (the LVS netlist; the same order as views/sym/tuner.sym).

| # | pin | kind | level | function |
|---|---|---|---|---|
| 1 | `rf` | RF | inout | the tuner's one port, to the rat-race coupler's port 3 (node A); DC return through L1 outside |
| 2 | `gnd` | ground | - | ground |
| 3 | `vdd` | supply | - | 3.3 V supply (3.0..3.6 V) |
| 4 | `en` | input | CMOS | 1 awake, 0 asleep (all bias off, below 1 uA) |
| 5 | `bit0` | input | CMOS | B0, phase code LSB |
| 6 | `bit1` | input | CMOS | B1 |
| 7 | `bit2` | input | CMOS | B2 |
| 8 | `bit3` | input | CMOS | B3 |
| 9 | `bit4` | input | CMOS | B4, phase code MSB: P = B4..B0 + 1 |
| 10 | `bit5` | input | CMOS | B5, phase enable (0: no cell on, the line is the 50 Ohm load) |
| 11 | `a0` | input | CMOS | A0, magnitude code LSB |
| 12 | `a1` | input | CMOS | A1 |
| 13 | `a2` | input | CMOS | A2 |
| 14 | `a3` | input | CMOS | A3 |
| 15 | `a4` | input | CMOS | A4 |
| 16 | `a5` | input | CMOS | A5 |
| 17 | `a6` | input | CMOS | A6 |
| 18 | `a7` | input | CMOS | A7, magnitude code MSB (M = A7..A0) |
| 19 | `c0` | input | CMOS | C0, termination trim LSB (set once by calibration) |
| 20 | `c1` | input | CMOS | C1 |
| 21 | `c2` | input | CMOS | C2 |
| 22 | `c3` | input | CMOS | C3 |
| 23 | `c4` | input | CMOS | C4 |
| 24 | `c5` | input | CMOS | C5, termination trim MSB |
| 25 | `t0` | input | CMOS | T0, off-capacitance (phase span) trim LSB, 50 mV per step on the trim bus |
| 26 | `t1` | input | CMOS | T1 |
| 27 | `t2` | input | CMOS | T2 |
| 28 | `t3` | input | CMOS | T3, off-capacitance trim MSB |

## Supply and bias
| corner | supply | temperature | sleep current (uA) | power at M = 255 (mW) | wake (us) |
|---|---|---|---|---|---|
| typ | 3.3 V | 27 C | 0.000176 | 1.95 | 0.99 |
| slow | 3.0 V | 125 C | 0.00562 | 2.37 | 1.14 |
| fast | 3.6 V | -40 C | 0.000538 | 1.89 | 1.02 |

Asleep (en = 0) every bias current is off; awake, the supply current is the bias core's and the
selected cell's transport current I_T = M/255 x 3000.0 uA (typ, PTAT) through the
steering column.

## Control codes
Phase: P = (B4..B0) + 1 selects TAR cell P (one-hot, exactly one cell on) when B5 = 1; B5 = 0 or
en = 0 turns every cell off. Magnitude: M = A7..A0 sets the selected cell's transport current,
linear in M; |Gamma| follows it smoothly and monotonically. The termination (C5..C0) and the
off-capacitance trim (T3..T0) are set once by calibration; this table uses trim 6 and
termination 24 (picked at typ as the radar's calibration would).

### Phase map (M = 96)
| P | B5 | B4..B0 | phase of Gamma - Gamma_off at M = 96 (deg) | step to P+1 (deg) |
|---|---|---|---|---|
| off | 0 | any | - (\|Gamma_off\| = 0.0289) | - |
| 1 | 1 | 00000 | 106.84 | 11.24 |
| 2 | 1 | 00001 | 95.60 | 11.24 |
| 3 | 1 | 00010 | 84.36 | 11.24 |
| 4 | 1 | 00011 | 73.13 | 11.23 |
| 5 | 1 | 00100 | 61.89 | 11.23 |
| 6 | 1 | 00101 | 50.66 | 11.23 |
| 7 | 1 | 00110 | 39.43 | 11.23 |
| 8 | 1 | 00111 | 28.20 | 11.23 |
| 9 | 1 | 01000 | 16.97 | 11.23 |
| 10 | 1 | 01001 | 5.74 | 11.23 |
| 11 | 1 | 01010 | -5.49 | 11.23 |
| 12 | 1 | 01011 | -16.73 | 11.24 |
| 13 | 1 | 01100 | -27.96 | 11.24 |
| 14 | 1 | 01101 | -39.20 | 11.24 |
| 15 | 1 | 01110 | -50.45 | 11.25 |
| 16 | 1 | 01111 | -61.70 | 11.25 |
| 17 | 1 | 10000 | -72.95 | 11.26 |
| 18 | 1 | 10001 | -84.21 | 11.26 |
| 19 | 1 | 10010 | -95.47 | 11.27 |
| 20 | 1 | 10011 | -106.74 | 11.27 |
| 21 | 1 | 10100 | -118.01 | 11.27 |
| 22 | 1 | 10101 | -129.29 | 11.28 |
| 23 | 1 | 10110 | -140.56 | 11.28 |
| 24 | 1 | 10111 | -151.84 | 11.28 |
| 25 | 1 | 11000 | -163.12 | 11.28 |
| 26 | 1 | 11001 | -174.39 | 11.27 |
| 27 | 1 | 11010 | 174.33 | 11.27 |
| 28 | 1 | 11011 | 163.07 | 11.27 |
| 29 | 1 | 11100 | 151.80 | 11.26 |
| 30 | 1 | 11101 | 140.54 | 11.25 |
| 31 | 1 | 11110 | 129.29 | 11.25 |
| 32 | 1 | 11111 | 118.04 | wrap to P = 1: 11.20 |

### Magnitude map
| M | A7..A0 | I_T (ideal law, mA at typ) | \|Gamma\| P = 1 | \|Gamma\| P = 16 | \|Gamma\| P = 32 |
|---|---|---|---|---|---|
| 0 | 00000000 | 0.000 | 0.0289 | 0.0289 | 0.0289 |
| 1 | 00000001 | 0.012 | 0.0227 | 0.0351 | 0.0250 |
| 2 | 00000010 | 0.024 | 0.0174 | 0.0424 | 0.0214 |
| 4 | 00000100 | 0.047 | 0.0170 | 0.0559 | 0.0202 |
| 8 | 00001000 | 0.094 | 0.0358 | 0.0785 | 0.0323 |
| 16 | 00010000 | 0.188 | 0.0702 | 0.1113 | 0.0592 |
| 32 | 00100000 | 0.376 | 0.1139 | 0.1517 | 0.0951 |
| 64 | 01000000 | 0.753 | 0.1608 | 0.1947 | 0.1340 |
| 96 | 01100000 | 1.129 | 0.1880 | 0.2195 | 0.1566 |
| 128 | 10000000 | 1.506 | 0.2070 | 0.2368 | 0.1725 |
| 160 | 10100000 | 1.882 | 0.2215 | 0.2500 | 0.1846 |
| 192 | 11000000 | 2.259 | 0.2331 | 0.2606 | 0.1943 |
| 224 | 11100000 | 2.635 | 0.2426 | 0.2693 | 0.2023 |
| 255 | 11111111 | 3.000 | 0.2504 | 0.2763 | 0.2087 |

![magnitude map](img/magnitude_map.png)

## Specification
Every row of the brief with the brief's and the paper's figure beside our limit (spec/spec.tcl) and
the value per corner from build/results (tools/check.tcl); a missing figure is a FAIL.

| row | brief | brief's figure | paper | our limit | view | typ | slow | fast | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| depth22 | worst-case cancellation depth over the 22 dB leakage grid, typ and both extreme corners, after extraction | >= 20 dB | about 20 dB worst case (eq. 7, Fig. 10); 27 dB measured at 60 GHz | depth22_worst_db >= 20.0 dB | sch | 20.17 | 20.04 | 20.1 | 0.044 | **PASS** |
| depth22 | worst-case cancellation depth over the 22 dB leakage grid, typ and both extreme corners, after extraction | >= 20 dB | about 20 dB worst case (eq. 7, Fig. 10); 27 dB measured at 60 GHz | depth22_worst_db >= 20.0 dB | pex | 20.2 | 20.05 | 20.26 | 0.0534 | **PASS** |
| wake | wake from sleep: reference and DAC output settle to 1/2 LSB of /Gamma/ within 2 us, all corners | <= 2 us | not given (the paper's tuner does not sleep) | wake_settle_us <= 2.0 us | sch | 0.9162 | 1.056 | 0.8383 | 0.9442 | **PASS** |
| wake | wake from sleep: reference and DAC output settle to 1/2 LSB of /Gamma/ within 2 us, all corners | <= 2 us | not given (the paper's tuner does not sleep) | wake_settle_us <= 2.0 us | pex | 0.9912 | 1.139 | 1.015 | 0.8608 | **PASS** |
| sleep | supply current asleep (enable low), every corner including 125 C | <= 1 uA | not given | sleep_current_ua <= 1.0 uA | sch | 0.0001554 | 0.005597 | 0.0005155 | 0.9944 | **PASS** |
| sleep | supply current asleep (enable low), every corner including 125 C | <= 1 uA | not given | sleep_current_ua <= 1.0 uA | pex | 0.0001759 | 0.005615 | 0.0005379 | 0.9944 | **PASS** |
| noise | noise at node A with the tuner on does not exceed the tuner off, at I_BIAS = 1 mA | on <= off | off 450 pV/rtHz, on 340 pV/rtHz (eqs. 9-10) | noise_on_minus_off_pv <= 0.0 pV/rtHz | sch | -1.892 | -1.953 | -4.122 | 1.892 | **PASS** |
| noise | noise at node A with the tuner on does not exceed the tuner off, at I_BIAS = 1 mA | on <= off | off 450 pV/rtHz, on 340 pV/rtHz (eqs. 9-10) | noise_on_minus_off_pv <= 0.0 pV/rtHz | pex | -1.991 | -1.744 | -4.897 | 1.744 | **PASS** |
| dnl | magnitude DNL in a 40-run fixed-seed mismatch Monte Carlo (500 in make mc) | < 0.5 LSB | 8-bit magnitude (A0-A7), DNL not given | dnl_mc_max_lsb < 0.5 LSB | sch | 0.2075 | 0.1518 | 0.2685 | 0.2315 | **PASS** |
| dnl | magnitude DNL in a 40-run fixed-seed mismatch Monte Carlo (500 in make mc) | < 0.5 LSB | 8-bit magnitude (A0-A7), DNL not given | dnl_mc_max_lsb < 0.5 LSB | pex | MISSING | MISSING | MISSING | - | **FAIL** |
| monotonic | magnitude code monotonic in every Monte Carlo run | monotonic | not given | mono_mc_fail_runs <= 0 runs | sch | 0 | 0 | 0 | 0 | **PASS** |
| monotonic | magnitude code monotonic in every Monte Carlo run | monotonic | not given | mono_mc_fail_runs <= 0 runs | pex | MISSING | MISSING | MISSING | - | **FAIL** |
| coverage | 32 phase states cover 360 deg | 360 deg | about 11 deg per step (Sec. III-B); 527 um line | phase_max_gap_deg <= 11.46 deg | sch | 11.31 | 11.45 | 11.44 | 0.0118 | **PASS** |
| coverage | 32 phase states cover 360 deg | 360 deg | about 11 deg per step (Sec. III-B); 527 um line | phase_max_gap_deg <= 11.46 deg | pex | 11.28 | 11.45 | 11.4 | 0.0148 | **PASS** |
| phase_mono | phase steps monotonic | monotonic | not given | phase_nonmono_steps <= 0 steps | sch | 0 | 0 | 0 | 0 | **PASS** |
| phase_mono | phase steps monotonic | monotonic | not given | phase_nonmono_steps <= 0 steps | pex | 0 | 0 | 0 | 0 | **PASS** |
| coff | reverse-saturated TAR off capacitance below the standard connection's | C_off,rs < C_off,std | about 2 fF vs 4 fF, half (Fig. 8) | coff_rs_over_std < 1.0 ratio | sch | 0.484 | 0.458 | 0.491 | 0.509 | **PASS** |
| power | power with the whole tuner biased at M = 255 | <= 4 mW | 4 mW at 3.3 V (Table 3) | power_m255_mw <= 4.0 mW | sch | 1.946 | 2.378 | 1.885 | 1.622 | **PASS** |
| power | power with the whole tuner biased at M = 255 | <= 4 mW | 4 mW at 3.3 V (Table 3) | power_m255_mw <= 4.0 mW | pex | 1.946 | 2.375 | 1.887 | 1.625 | **PASS** |
| area | tuner bounding box, line included | <= 0.04 mm2 | 0.04 mm2 | area_mm2 <= 0.04 mm2 | layout | 0.1378 | - | - | -0.0978 | **FAIL** |
| steer_leak | leakage into all 31 off cells together, at 125 C | < 1/4 LSB | not given | offcell_leak_lsb < 0.25 LSB | sch | 5.073e-9 | 2.792e-9 | 1.601e-8 | 0.25 | **PASS** |
| steer_leak | leakage into all 31 off cells together, at 125 C | < 1/4 LSB | not given | offcell_leak_lsb < 0.25 LSB | pex | 4.921e-9 | 2.847e-9 | 1.55e-8 | 0.25 | **PASS** |
| onehot | exactly one cell on when B5 = 1, none when B5 = 0, all 64 codes | 0 errors | 5-32 decoder with enable B5 | onehot_errors <= 0 codes | sch | 0 | 0 | 0 | 0 | **PASS** |
| onehot | exactly one cell on when B5 = 1, none when B5 = 0, all 64 codes | 0 errors | 5-32 decoder with enable B5 | onehot_errors <= 0 codes | pex | 0 | 0 | 0 | 0 | **PASS** |
| drc_tar | TAR unit cell layout: KLayout kit DRC, full deck without density | 0 errors | - | tar_drc_errors <= 0 errors | layout | 0 | - | - | 0 | **PASS** |
| lvs_tar | TAR unit cell layout: KLayout kit LVS with device sizes against cells/tar/tar.spice | match | - | tar_lvs_match >= 1 match | layout | 1 | - | - | 0 | **PASS** |
| drc_rfcore | RF core layout (line, 32 units, R_T): KLayout kit DRC, full deck without density | 0 errors | - | rfcore_drc_errors <= 0 errors | layout | 0 | - | - | 0 | **PASS** |
| lvs_rfcore | RF core layout: KLayout kit LVS with device sizes against cells/rfcore/rfcore.spice | match | - | rfcore_lvs_match >= 1 match | layout | 1 | - | - | 0 | **PASS** |
| node_uniform | the 32 line nodes carry the same off capacitance (RF core, cells without the line) | - | 32 identical TAR cells (Fig. 5) | node_coff_spread_pct <= 5.0 % | sch | 1.054e-11 | 4.388e-11 | 1.31e-11 | 5 | **PASS** |
| node_uniform | the 32 line nodes carry the same off capacitance (RF core, cells without the line) | - | 32 identical TAR cells (Fig. 5) | node_coff_spread_pct <= 5.0 % | pex | 0.3996 | 0.3227 | 0.4063 | 4.594 | **PASS** |
| gamma_model | the Gamma(M,P) table agrees with direct simulation of the RF core | - | - | gamma_recon_err <= 0.002 1 | sch | 0.000746 | 0.000978 | 0.000797 | 0.001022 | **PASS** |
| gamma_model | the Gamma(M,P) table agrees with direct simulation of the RF core | - | - | gamma_recon_err <= 0.002 1 | pex | 0.000759 | 0.001471 | 0.000854 | 0.000529 | **PASS** |
| steer_err | steered current lands in the selected cell | within 1/4 LSB | not given | steer_error_lsb <= 0.25 LSB | sch | 0.008695 | 0.002697 | 0.0319 | 0.2181 | **PASS** |
| steer_err | steered current lands in the selected cell | within 1/4 LSB | not given | steer_error_lsb <= 0.25 LSB | pex | 0.008697 | 0.002697 | 0.0319 | 0.2181 | **PASS** |
| bias_dnl_all | magnitude DAC DNL over all 256 codes, nominal devices (DC transfer) | < 0.5 LSB | not given | bias_dnl_max_lsb < 0.5 LSB | sch | 0.01667 | 0.04882 | 0.04364 | 0.4512 | **PASS** |
| bias_mono_all | magnitude DAC monotonic over all 256 codes, nominal devices | monotonic | not given | bias_mono_fail_codes <= 0 codes | sch | 0 | 0 | 0 | 0 | **PASS** |
| bias_tdac_mono | termination DAC (6 bits) monotonic over all 64 codes | monotonic | not given | bias_tdac_mono_fail_codes <= 0 codes | sch | 0 | 0 | 0 | 0 | **PASS** |
| bias_top_dnl | magnitude DNL of the major carries with the whole bias core in place (schematic and extracted) | < 0.5 LSB | not given | bias_top_dnl_max_lsb < 0.5 LSB | sch | 0.01726 | 0.05023 | 0.04384 | 0.4498 | **PASS** |
| bias_top_dnl | magnitude DNL of the major carries with the whole bias core in place (schematic and extracted) | < 0.5 LSB | not given | bias_top_dnl_max_lsb < 0.5 LSB | pex | 0.01724 | 0.05022 | 0.04381 | 0.4498 | **PASS** |
| bias_fs_low | DAC full scale against the ideal PTAT law 3 mA/16 x T/300.15 K: not below | - | - | bias_fs_err_pct >= -20.0 % | sch | 0.2053 | -11.67 | 14.75 | 8.331 | **PASS** |
| bias_fs_high | DAC full scale against the ideal PTAT law: not above | - | - | bias_fs_err_pct <= 20.0 % | sch | 0.2053 | -11.67 | 14.75 | 5.245 | **PASS** |
| bias_startup | start-up with supply ramps of 1 us, 100 us, 1 ms: never left in the zero-current state | starts every time | not given | bias_startup_fail <= 0 ramps | sch | 0 | 0 | 0 | 0 | **PASS** |
| bias_line | supply step 3.0 -> 3.6 -> 3.0 V (1 us edges) while awake: recovery to 1/2 LSB of /Gamma/ | print it | not given | bias_line_recover_us <= 2.0 us | sch | 0.0975 | 0.2525 | 0.0675 | 1.748 | **PASS** |
| drc_bias | bias core layout: KLayout kit DRC, full deck without density | 0 errors | - | bias_drc_errors <= 0 errors | layout | 0 | - | - | 0 | **PASS** |
| lvs_bias | bias core layout: KLayout kit LVS with device sizes against cells/bias/bias.spice | match | - | bias_lvs_match >= 1 match | layout | 1 | - | - | 0 | **PASS** |
| steer_overlap | code change (neighbouring, far, B5 on/off, skewed inputs): no moment where two cells together take more than the full-scale current | <= full scale | not given | steer_overlap_fs <= 1.0 FS | sch | 0.6427 | 0.7309 | 0.9581 | 0.04194 | **PASS** |
| steer_settle | settling time of the steered current after a code change, to 1/2 LSB | report | not given | steer_settle_ns <= 50 ns | sch | 19.37 | 20.34 | 20.13 | 29.66 | **PASS** |
| steer_sleep | in sleep the decoder draws leakage only: decoder supply current asleep at 125 C | leakage only | not given | steer_sleep125_na <= 100 nA | sch | 9.306 | 3.946 | 34.32 | 65.68 | **PASS** |
| steer_sleep | in sleep the decoder draws leakage only: decoder supply current asleep at 125 C | leakage only | not given | steer_sleep125_na <= 100 nA | pex | 9.315 | 3.954 | 34.33 | 65.67 | **PASS** |
| drc_steer | decoder and switch column layout: KLayout kit DRC, full deck without density | 0 errors | - | steer_drc_errors <= 0 errors | layout | 0 | - | - | 0 | **PASS** |
| lvs_steer | decoder and switch column layout: KLayout kit LVS with device sizes against cells/steer/steer.spice | match | - | steer_lvs_match >= 1 match | layout | 1 | - | - | 0 | **PASS** |
| tuner_gamma_valid | the tuner-level Gamma table agrees with direct simulation of the whole tuner (real bias core, steering, RF core) | - | - | tuner_valid_err <= 0.005 1 | sch | MISSING | MISSING | MISSING | - | **FAIL** |
| tuner_gamma_valid | the tuner-level Gamma table agrees with direct simulation of the whole tuner (real bias core, steering, RF core) | - | - | tuner_valid_err <= 0.005 1 | pex | MISSING | MISSING | MISSING | - | **FAIL** |
| va_model | Verilog-A one-port against the extracted Gamma table, every (M,P) at 60 GHz, typ | < 0.005 | - | va_max_err < 0.005 1 | sch | 2.642e-6 | - | - | 0.004997 | **PASS** |
| lef_rfcore | LEF of the RF core from Magic: size, pins on their layers, obstructions, held against the GDS and cells/rfcore/rfcore.spice | size, pins, obstructions | - | rfcore_lef_errors <= 0 checks | layout | 0 | - | - | 0 | **PASS** |
| lef_tuner | LEF of the whole tuner from Magic: size, pins on their layers, obstructions, held against the GDS and cells/tuner/tuner.spice | size, pins, obstructions | - | tuner_lef_errors <= 0 checks | layout | 0 | - | - | 0 | **PASS** |

51 pass, 5 fail

## Figures

![Gamma(M,P)](img/gamma_polar.png)

*Gamma(M,P) at 60 GHz on the reflection plane with Smith-chart arcs, from views/gamma/pex_typ.tsv.*

![cancellation depth](img/cancel_depth.png)

*Cancellation depth (paper eq. 14, against the tuner-off state) for every leakage phasor of the
two grids (tests/cases), the best (M,P) picked per phasor (tools/cancel.tcl).*

![phase steps](img/phase_steps.png)

*Phase steps at typ, slow, fast: typ: span 348.8 deg, widest gap 11.28 deg; slow: span 354.2 deg, widest gap 11.45 deg; fast: span 348.7 deg, widest gap 11.40 deg.*

![wake](img/wake.png)

*Wake from sleep (benches/bias_wake.spice): the selected TAR's base voltage, the DAC current and
the termination TAR's base, each as its distance from the final value in LSB of |Gamma| (the
shaded band is the 1/2 LSB the row asks within 2 us).*

![DNL](img/dnl.png)

*Magnitude DAC DNL: nominal over all codes (benches/bias_dc.spice) and per Monte Carlo run
(benches/bias_mc.spice; doc/bias_mc.md has the 500-run statistics).*

![noise](img/noise.png)

*Noise voltage at node A (benches/rf_noise.spice, paper Fig. 12): tuner off and on with cell 1 or
cell 32 at I_T = 1 mA.*

![RF core layout](img/layout_rfcore.png)

![RF core layout, detail](img/layout_rfcore_detail.png)

*The RF core (build/layout/rfcore_cells.gds, bounding box 12547 um2): TopMetal2 line
with the 32 TAR units below it, the termination at the right; detail: the first two units.*

![the whole tuner](img/layout_tuner.png)

*The whole tuner (build/tuner/tuner.gds).*
