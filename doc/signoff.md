# Glancel sign-off report

Written by tools/signoff.tcl (make signoff) from the result files under build/results only; do not
edit by hand. Revision ff6ae20, 2026-12-16 13:14 UTC, 119 result files read.

**NOT SIGNED OFF**: specification rows 34 pass, 4 fail (4 with missing figures); layout
blocks 4 of 6 clean.
Failing rows: dnl, monotonic, area, lef_tuner.

Corners: typ = tt/typ models, 3.3 V, 27 C; slow = ss/wcs, 3.0 V, 125 C; fast = ff/bcs, 3.6 V, -40 C.
sch = the hand-written schematic netlists, pex = the extracted layout (klayout-pex 2.5D CC with the
line's ladder model). '.' = the row is not held at that view and corner; MISSING = it is, and no
result gives the figure (a FAIL); a value in bold misses its limit.

## Specification

| row | brief | brief's figure | paper | our limit | sch typ | sch slow | sch fast | pex typ | pex slow | pex fast | layout | worst margin | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| depth22 | worst-case cancellation depth over the 22 dB leakage grid, typ and both extreme corners, after extraction | >= 20 dB | about 20 dB worst case (eq. 7, Fig. 10); 27 dB measured at 60 GHz | depth22_worst_db >= 20.0 dB | 20.17 | 20.04 | 20.1 | 20.2 | 20.05 | 20.26 | . | 0.044 | **PASS** |
| wake | wake from sleep: reference and DAC output settle to 1/2 LSB of /Gamma/ within 2 us, all corners | <= 2 us | not given (the paper's tuner does not sleep) | wake_settle_us <= 2.0 us | 0.9624 | 1.099 | 0.9986 | 1.351 | 1.395 | 1.359 | . | 0.6051 | **PASS** |
| sleep | supply current asleep (enable low), every corner including 125 C | <= 1 uA | not given | sleep_current_ua <= 1.0 uA | 0.0001651 | 0.007064 | 0.0006105 | 0.0002776 | 0.007166 | 0.0007325 | . | 0.9928 | **PASS** |
| noise | noise at node A with the tuner on does not exceed the tuner off, at I_BIAS = 1 mA | on <= off | off 450 pV/rtHz, on 340 pV/rtHz (eqs. 9-10) | noise_on_minus_off_pv <= 0.0 pV/rtHz | -1.892 | -1.953 | -4.122 | -1.991 | -1.744 | -4.897 | . | 1.744 | **PASS** |
| dnl | magnitude DNL in a 40-run fixed-seed mismatch Monte Carlo (500 in make mc) | < 0.5 LSB | 8-bit magnitude (A0-A7), DNL not given | dnl_mc_max_lsb < 0.5 LSB | 0.2471 | 0.2274 | 0.2754 | MISSING | MISSING | MISSING | . | 0.2246 | **FAIL (MISSING 3)** |
| monotonic | magnitude code monotonic in every Monte Carlo run | monotonic | not given | mono_mc_fail_runs <= 0 runs | 0 | 0 | 0 | MISSING | MISSING | MISSING | . | 0 | **FAIL (MISSING 3)** |
| coverage | 32 phase states cover 360 deg | 360 deg | about 11 deg per step (Sec. III-B); 527 um line | phase_max_gap_deg <= 11.46 deg | 11.31 | 11.45 | 11.44 | 11.28 | 11.45 | 11.4 | . | 0.0118 | **PASS** |
| phase_mono | phase steps monotonic | monotonic | not given | phase_nonmono_steps <= 0 steps | 0 | 0 | 0 | 0 | 0 | 0 | . | 0 | **PASS** |
| coff | reverse-saturated TAR off capacitance below the standard connection's | C_off,rs < C_off,std | about 2 fF vs 4 fF, half (Fig. 8) | coff_rs_over_std < 1.0 ratio | 0.484 | 0.458 | 0.491 | . | . | . | . | 0.509 | **PASS** |
| power | power with the whole tuner biased at M = 255 | <= 4 mW | 4 mW at 3.3 V (Table 3) | power_m255_mw <= 4.0 mW | 2.178 | 2.627 | 2.109 | 2.179 | 2.624 | 2.112 | . | 1.373 | **PASS** |
| area | tuner bounding box, line included | <= 0.04 mm2 | 0.04 mm2 | area_mm2 <= 0.04 mm2 | . | . | . | . | . | . | MISSING | - | **FAIL (MISSING 1)** |
| steer_leak | leakage into all 31 off cells together, at 125 C | < 1/4 LSB | not given | offcell_leak_lsb < 0.25 LSB | 5.073e-09 | 2.792e-09 | 1.601e-08 | 9.293e-09 | 5.574e-09 | 2.181e-08 | . | 0.25 | **PASS** |
| onehot | exactly one cell on when B5 = 1, none when B5 = 0, all 64 codes | 0 errors | 5-32 decoder with enable B5 | onehot_errors <= 0 codes | 0 | 0 | 0 | 0 | 0 | 0 | . | 0 | **PASS** |
| drc_tar | TAR unit cell layout: KLayout kit DRC, full deck without density | 0 errors | - | tar_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_tar | TAR unit cell layout: KLayout kit LVS with device sizes against cells/tar/tar.spice | match | - | tar_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| drc_rfcore | RF core layout (line, 32 units, R_T): KLayout kit DRC, full deck without density | 0 errors | - | rfcore_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_rfcore | RF core layout: KLayout kit LVS with device sizes against cells/rfcore/rfcore.spice | match | - | rfcore_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| node_uniform | the 32 line nodes carry the same off capacitance (RF core, cells without the line) | - | 32 identical TAR cells (Fig. 5) | node_coff_spread_pct <= 5.0 % | 1.054e-11 | 4.388e-11 | 1.31e-11 | 0.3996 | 0.3227 | 0.4063 | . | 4.594 | **PASS** |
| gamma_model | the Gamma(M,P) table agrees with direct simulation of the RF core | - | - | gamma_recon_err <= 0.002 1 | 0.000746 | 0.000978 | 0.000797 | 0.000759 | 0.001471 | 0.000854 | . | 0.000529 | **PASS** |
| steer_err | steered current lands in the selected cell | within 1/4 LSB | not given | steer_error_lsb <= 0.25 LSB | 0.008695 | 0.002697 | 0.0319 | 0.008696 | 0.002697 | 0.0319 | . | 0.2181 | **PASS** |
| bias_dnl_all | magnitude DAC DNL over all 256 codes, nominal devices (DC transfer) | < 0.5 LSB | not given | bias_dnl_max_lsb < 0.5 LSB | 0.01851 | 0.03356 | 0.01683 | . | . | . | . | 0.4664 | **PASS** |
| bias_mono_all | magnitude DAC monotonic over all 256 codes, nominal devices | monotonic | not given | bias_mono_fail_codes <= 0 codes | 0 | 0 | 0 | . | . | . | . | 0 | **PASS** |
| bias_tdac_mono | termination DAC (6 bits) monotonic over all 64 codes | monotonic | not given | bias_tdac_mono_fail_codes <= 0 codes | 0 | 0 | 0 | . | . | . | . | 0 | **PASS** |
| bias_top_dnl | magnitude DNL of the major carries with the whole bias core in place (schematic and extracted) | < 0.5 LSB | not given | bias_top_dnl_max_lsb < 0.5 LSB | 0.0191 | 0.03498 | 0.01705 | 0.01909 | 0.03498 | 0.01703 | . | 0.465 | **PASS** |
| bias_fs_low | DAC full scale against the ideal PTAT law 3 mA/16 x T/300.15 K: not below | - | - | bias_fs_err_pct >= -20.0 % | 0.209 | -11.63 | 14.73 | . | . | . | . | 8.367 | **PASS** |
| bias_fs_high | DAC full scale against the ideal PTAT law: not above | - | - | bias_fs_err_pct <= 20.0 % | 0.209 | -11.63 | 14.73 | . | . | . | . | 5.267 | **PASS** |
| bias_startup | start-up with supply ramps of 1 us, 100 us, 1 ms: never left in the zero-current state | starts every time | not given | bias_startup_fail <= 0 ramps | 0 | 0 | 0 | . | . | . | . | 0 | **PASS** |
| bias_line | supply step 3.0 -> 3.6 -> 3.0 V (1 us edges) while awake: recovery to 1/2 LSB of /Gamma/ | print it | not given | bias_line_recover_us <= 2.0 us | 0.1225 | 0.2575 | 0.0575 | . | . | . | . | 1.742 | **PASS** |
| drc_bias | bias core layout: KLayout kit DRC, full deck without density | 0 errors | - | bias_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_bias | bias core layout: KLayout kit LVS with device sizes against cells/bias/bias.spice | match | - | bias_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| steer_overlap | code change (neighbouring, far, B5 on/off, skewed inputs): no moment where two cells together take more than the full-scale current | <= full scale | not given | steer_overlap_fs <= 1.0 FS | 0.6427 | 0.7309 | 0.9581 | . | . | . | . | 0.04194 | **PASS** |
| steer_settle | settling time of the steered current after a code change, to 1/2 LSB | report | not given | steer_settle_ns <= 50 ns | 19.37 | 20.34 | 20.13 | . | . | . | . | 29.66 | **PASS** |
| steer_sleep | in sleep the decoder draws leakage only: decoder supply current asleep at 125 C | leakage only | not given | steer_sleep125_na <= 100 nA | 9.306 | 3.946 | 34.32 | 9.318 | 3.957 | 34.33 | . | 65.67 | **PASS** |
| drc_steer | decoder and switch column layout: KLayout kit DRC, full deck without density | 0 errors | - | steer_drc_errors <= 0 errors | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lvs_steer | decoder and switch column layout: KLayout kit LVS with device sizes against cells/steer/steer.spice | match | - | steer_lvs_match >= 1 match | . | . | . | . | . | . | 1 | 0 | **PASS** |
| va_model | Verilog-A one-port against the extracted Gamma table, every (M,P) at 60 GHz, typ | < 0.005 | - | va_max_err < 0.005 1 | 2.642e-06 | . | . | . | . | . | . | 0.004997 | **PASS** |
| lef_rfcore | LEF of the RF core from Magic: size, pins on their layers, obstructions, held against the GDS and cells/rfcore/rfcore.spice | size, pins, obstructions | - | rfcore_lef_errors <= 0 checks | . | . | . | . | . | . | 0 | 0 | **PASS** |
| lef_tuner | LEF of the whole tuner from Magic: size, pins on their layers, obstructions, held against the GDS and cells/tuner/tuner.spice | size, pins, obstructions | - | tuner_lef_errors <= 0 checks | . | . | . | . | . | . | MISSING | - | **FAIL (MISSING 1)** |

## DRC, LVS and area

| block | DRC errors (kit deck; no density, except the finished tile) | LVS (kit, sizes compared) | bounding box (um2) | verdict |
|---|---|---|---|---|
| TAR unit cell (`tar`) | 0 | match | 484 | **PASS** |
| RF core (`rfcore`) | 0 | match | 12547 | **PASS** |
| bias core (`bias`) | 0 | match | 251812 | **PASS** |
| decoder and steering (`steer`) | 0 | match | 23234 | **PASS** |
| whole tuner (`tuner`) | MISSING | MISSING | MISSING | **FAIL** |
| whole tuner, finished tile with fill, DRC with density (`tunerfill`) | MISSING | (as tuner) | (as tuner) | **FAIL** |

Tuner area (bounding box, line included): MISSING (limit 0.04 mm2).
