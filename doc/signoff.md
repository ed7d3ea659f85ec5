# Glancel sign-off report

Written by tools/signoff.tcl (make signoff) from the result files under build/results only; do not
edit by hand. Revision 68f6e3f, 2026-12-16 15:21 UTC, 130 result files read.

**NOT SIGNED OFF**: specification rows 34 pass, 5 fail (2 with missing figures); layout
blocks 6 of 6 clean.
Failing rows: depth22, dnl, monotonic, coverage, area.

Corners: typ = tt/typ models, 3.3 V, 27 C; slow = ss/wcs, 3.0 V, 125 C; fast = ff/bcs, 3.6 V, -40 C.
sch = the hand-written schematic netlists, pex = the extracted layout (klayout-pex 2.5D CC with the
line's ladder model). '.' = the row is not held at that view and corner; MISSING = it is, and no
result gives the figure (a FAIL); a value in bold misses its limit.

## Specification

| row | brief | brief's figure | paper | our limit | sch typ | sch slow | sch fast | pex typ | pex slow | pex fast | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| depth22 | worst-case cancellation depth over the 22 dB leakage grid, typ and both extreme corners, after extraction | >= 20 dB | about 20 dB worst case (eq. 7, Fig. 10); 27 dB measured at 60 GHz | depth22_worst_db >= 20.0 dB | **19.99** | **19.73** | **19.99** | **19.92** | **19.62** | **19.93** | . | -0.375 | **FAIL** |
| wake | wake from sleep: reference and DAC output settle to 1/2 LSB of /Gamma/ within 2 us, all corners | <= 2 us | not given (the paper's tuner does not sleep) | wake_settle_us <= 2.0 us | 0.9162 | 1.056 | 0.8383 | 0.9912 | 1.139 | 1.015 | . | 0.8608 | **PASS** |
| sleep | supply current asleep (enable low), every corner including 125 C | <= 1 uA | not given | sleep_current_ua <= 1.0 uA | 0.0001554 | 0.005597 | 0.0005155 | 0.0001759 | 0.005615 | 0.0005379 | . | 0.9944 | **PASS** |
| noise | noise at node A with the tuner on does not exceed the tuner off, at I_BIAS = 1 mA | on <= off | off 450 pV/rtHz, on 340 pV/rtHz (eqs. 9-10) | noise_on_minus_off_pv <= 0.0 pV/rtHz | -2.473 | -2.473 | -7.529 | -2.813 | -2.821 | -8.094 | . | 2.473 | **PASS** |
| dnl | magnitude DNL in a 40-run fixed-seed mismatch Monte Carlo (500 in make mc) | < 0.5 LSB | 8-bit magnitude (A0-A7), DNL not given | dnl_mc_max_lsb < 0.5 LSB | 0.2075 | 0.1518 | 0.2685 | MISSING | MISSING | MISSING | . | 0.2315 | **FAIL (MISSING 3)** |
| monotonic | magnitude code monotonic in every Monte Carlo run | monotonic | not given | mono_mc_fail_runs <= 0 runs | 0 | 0 | 0 | MISSING | MISSING | MISSING | . | 0 | **FAIL (MISSING 3)** |
| coverage | 32 phase states cover 360 deg | 360 deg | about 11 deg per step (Sec. III-B); 527 um line | phase_max_gap_deg <= 11.46 deg | **11.62** | **11.88** | **11.55** | **11.77** | **12.17** | **11.63** | . | -0.7063 | **FAIL** |
| phase_mono | phase steps monotonic | monotonic | not given | phase_nonmono_steps <= 0 steps | 0 | 0 | 0 | 0 | 0 | 0 | . | 0 | **PASS** |
| coff | reverse-saturated TAR off capacitance below the standard connection's | C_off,rs < C_off,std | about 2 fF vs 4 fF, half (Fig. 8) | coff_rs_over_std < 1.0 ratio | 0.484 | 0.458 | 0.491 | . | . | . | . | 0.509 | **PASS** |
| power | power with the whole tuner biased at M = 255 | <= 4 mW | 4 mW at 3.3 V (Table 3) | power_m255_mw <= 4.0 mW | 1.946 | 2.378 | 1.885 | 1.946 | 2.375 | 1.887 | . | 1.622 | **PASS** |
| area | tuner bounding box, line included | <= 0.04 mm2 | 0.04 mm2 | area_mm2 <= 0.04 mm2 | . | . | . | . | . | . | **0.1378** | -0.0978 | **FAIL** |
| steer_leak | leakage into all 31 off cells together, at 125 C | < 1/4 LSB | not given | offcell_leak_lsb < 0.25 LSB | 5.073e-09 | 2.792e-09 | 1.601e-08 | 4.921e-09 | 2.847e-09 | 1.55e-08 | . | 0.25 | **PASS** |
| onehot | exactly one cell on when B5 = 1, none when B5 = 0, all 64 codes | 0 errors | 5-32 decoder with enable B5 | onehot_errors <= 0 codes | 0 | 0 | 0 | 0 | 0 | 0 | . | 0 | **PASS** |
| drc_tar | TAR unit cell layout: KLayout kit DRC, full deck without density | 0 errors | - | tar_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_tar | TAR unit cell layout: KLayout kit LVS with device sizes against cells/tar/tar.spice | match | - | tar_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| drc_rfcore | RF core layout (line, 32 units, R_T): KLayout kit DRC, full deck without density | 0 errors | - | rfcore_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_rfcore | RF core layout: KLayout kit LVS with device sizes against cells/rfcore/rfcore.spice | match | - | rfcore_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| node_uniform | the 32 line nodes carry the same off capacitance (RF core, cells without the line) | - | 32 identical TAR cells (Fig. 5) | node_coff_spread_pct <= 5.0 % | 1.054e-11 | 4.388e-11 | 1.31e-11 | 0.3996 | 0.3227 | 0.4063 | . | 4.594 | **PASS** |
| gamma_model | the Gamma(M,P) table agrees with direct simulation of the RF core | - | - | gamma_recon_err <= 0.002 1 | 0.000746 | 0.000978 | 0.000797 | 0.000759 | 0.001471 | 0.000854 | . | 0.000529 | **PASS** |
| steer_err | steered current lands in the selected cell | within 1/4 LSB | not given | steer_error_lsb <= 0.25 LSB | 0.008695 | 0.002697 | 0.0319 | 0.008697 | 0.002697 | 0.0319 | . | 0.2181 | **PASS** |
| bias_dnl_all | magnitude DAC DNL over all 256 codes, nominal devices (DC transfer) | < 0.5 LSB | not given | bias_dnl_max_lsb < 0.5 LSB | 0.01667 | 0.04882 | 0.04364 | . | . | . | . | 0.4512 | **PASS** |
| bias_mono_all | magnitude DAC monotonic over all 256 codes, nominal devices | monotonic | not given | bias_mono_fail_codes <= 0 codes | 0 | 0 | 0 | . | . | . | . | 0 | **PASS** |
| bias_tdac_mono | termination DAC (6 bits) monotonic over all 64 codes | monotonic | not given | bias_tdac_mono_fail_codes <= 0 codes | 0 | 0 | 0 | . | . | . | . | 0 | **PASS** |
| bias_top_dnl | magnitude DNL of the major carries with the whole bias core in place (schematic and extracted) | < 0.5 LSB | not given | bias_top_dnl_max_lsb < 0.5 LSB | 0.01726 | 0.05023 | 0.04384 | 0.01724 | 0.05022 | 0.04381 | . | 0.4498 | **PASS** |
| bias_fs_low | DAC full scale against the ideal PTAT law 3 mA/16 x T/300.15 K: not below | - | - | bias_fs_err_pct >= -20.0 % | 0.2053 | -11.67 | 14.75 | . | . | . | . | 8.331 | **PASS** |
| bias_fs_high | DAC full scale against the ideal PTAT law: not above | - | - | bias_fs_err_pct <= 20.0 % | 0.2053 | -11.67 | 14.75 | . | . | . | . | 5.245 | **PASS** |
| bias_startup | start-up with supply ramps of 1 us, 100 us, 1 ms: never left in the zero-current state | starts every time | not given | bias_startup_fail <= 0 ramps | 0 | 0 | 0 | . | . | . | . | 0 | **PASS** |
| bias_line | supply step 3.0 -> 3.6 -> 3.0 V (1 us edges) while awake: recovery to 1/2 LSB of /Gamma/ | print it | not given | bias_line_recover_us <= 2.0 us | 0.0975 | 0.2525 | 0.0675 | . | . | . | . | 1.748 | **PASS** |
| drc_bias | bias core layout: KLayout kit DRC, full deck without density | 0 errors | - | bias_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_bias | bias core layout: KLayout kit LVS with device sizes against cells/bias/bias.spice | match | - | bias_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| steer_overlap | code change (neighbouring, far, B5 on/off, skewed inputs): no moment where two cells together take more than the full-scale current | <= full scale | not given | steer_overlap_fs <= 1.0 FS | 0.6427 | 0.7309 | 0.9581 | . | . | . | . | 0.04194 | **PASS** |
| steer_settle | settling time of the steered current after a code change, to 1/2 LSB | report | not given | steer_settle_ns <= 50 ns | 19.37 | 20.34 | 20.13 | . | . | . | . | 29.66 | **PASS** |
| steer_sleep | in sleep the decoder draws leakage only: decoder supply current asleep at 125 C | leakage only | not given | steer_sleep125_na <= 100 nA | 9.306 | 3.946 | 34.32 | 9.315 | 3.954 | 34.33 | . | 65.67 | **PASS** |
| drc_steer | decoder and switch column layout: KLayout kit DRC, full deck without density | 0 errors | - | steer_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_steer | decoder and switch column layout: KLayout kit LVS with device sizes against cells/steer/steer.spice | match | - | steer_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| tuner_gamma_valid | the tuner-level Gamma table agrees with direct simulation of the whole tuner (real bias core, steering, RF core) | - | - | tuner_valid_err <= 0.005 1 | 0.000718 | 0.000237 | 0.000471 | 0.002117 | 0.001639 | 0.001416 | . | 0.002883 | **PASS** |
| va_model | Verilog-A one-port against the extracted Gamma table, every (M,P) at 60 GHz, typ | < 0.005 | - | va_max_err < 0.005 1 | 2.642e-06 | . | . | . | . | . | . | 0.004997 | **PASS** |
| lef_rfcore | LEF of the RF core from Magic: size, pins on their layers, obstructions, held against the GDS and cells/rfcore/rfcore.spice | size, pins, obstructions | - | rfcore_lef_errors <= 0 checks | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lef_tuner | LEF of the whole tuner from Magic: size, pins on their layers, obstructions, held against the GDS and cells/tuner/tuner.spice | size, pins, obstructions | - | tuner_lef_errors <= 0 checks | . | . | . | . | . | . | 0 | 0 | **PASS** |

## DRC, LVS and area

| block | DRC errors (kit deck; no density, except the finished tile) | LVS (kit, sizes compared) | bounding box (um2) | verdict |
|---|---|---|---|---|
| TAR unit cell (`tar`) | 0 | match | 484 | **PASS** |
| RF core (`rfcore`) | 0 | match | 12547 | **PASS** |
| bias core (`bias`) | 0 | match | 53018 | **PASS** |
| decoder and steering (`steer`) | 0 | match | 12049 | **PASS** |
| whole tuner (`tuner`) | 0 | match | 137803 | **PASS** |
| whole tuner, finished tile with fill, DRC with density (`tile`) | 0 | (as tuner) | (as tuner) | **PASS** |

Tuner area (bounding box, line included): 0.13780 mm2 (limit 0.04 mm2).
