# Bias core (issue 4): measures the bias benches print and rows of our own.
# The brief's rows (wake, sleep, dnl, monotonic, power) are in spec/spec.tcl.

lappend spec::measures \
    {bias_fs_idac_ua}            uA    "DAC full scale I_DAC(255)" \
    {bias_fs_idac_ideal_ua}      uA    "ideal DAC full scale 3 mA/16 x T/300.15 K" \
    {bias_fs_err_pct}            %     "DAC full scale relative to the ideal" \
    {bias_fs_it_ua}              uA    "transport current the selected TAR gets at M = 255 (law meter)" \
    {bias_inl_max_lsb}           LSB   "largest |INL| of I_DAC (end-point line)" \
    {bias_dnl_max_lsb}           LSB   "largest |DNL| of I_DAC, nominal devices" \
    {bias_mono_fail_codes}       codes "codes where I_DAC falls as M rises, nominal devices" \
    {bias_law_err_max_lsb}       LSB   "largest |I_T,eff - I_T,ideal| over M = 1..255, in LSB of I_T" \
    {bias_law_gain_err_pct}      %     "I_T,eff / I_T,ideal - 1 at M = 255" \
    {bias_law_shape_err_lsb}     LSB   "largest law error after the full-scale (gain) error is removed" \
    {bias_tdac_dnl_max_lsb}      LSB   "termination DAC largest |DNL| (its own LSB)" \
    {bias_tdac_mono_fail_codes}  codes "termination codes where its TAR current falls" \
    {bias_isel_fs_ua}            uA    "base current the selected TAR draws at M = 255" \
    {bias_idd_m255_ua}           uA    "bias core supply current at M = 255, awake (loads' base currents included)" \
    {bias_wake_it_us}            us    "wake: selected TAR base voltage settled to 1/2 LSB of |Gamma|" \
    {bias_wake_idac_us}          us    "wake: DAC output current settled to 1/2 LSB" \
    {bias_wake_term_us}          us    "wake: termination TAR base voltage settled to 1/2 of its LSB" \
    {bias_wake_band_uv}          uV    "wake: half the base-voltage step to code M-1 (the settling band)" \
    {bias_wake_tband_uv}         uV    "wake: half the termination base-voltage step to code c-1" \
    {bias_wake_vtrim_us}         us    "wake: trim bus within 25 mV (half a trim step) of its DC value" \
    {bias_dc_sweep_ok}           1     "DC bench: 1 when the magnitude code sweep ran to its end" \
    {bias_dc_tsweep_ok}          1     "DC bench: 1 when the termination code sweep ran to its end" \
    {bias_zero_lsb}              LSB   "DAC output current at code 0 (leakage and offset), in LSB" \
    {bias_tdac_zero_lsb}         LSB   "termination DAC current at code 0, in its LSB (one unit always on: about 1)" \
    {bias_mc_runs}               runs  "Monte Carlo runs done" \
    {bias_line_lsb_uv}           uV    "line step: one LSB of base voltage at code M (M-1 -> M, 3.0 V)" \
    {bias_line_dist_lsb}         LSB   "line step: largest base-voltage deviation" \
    {bias_line_reg_lsb}          LSB   "line step: settled base voltage at 3.6 V minus at 3.0 V" \
    {bias_line_up_us}            us    "line step: recovery to 1/2 LSB after the rising edge" \
    {bias_line_down_us}          us    "line step: recovery to 1/2 LSB after the falling edge" \
    {bias_line_recover_us}       us    "line step: the larger recovery time" \
    {bias_startup_r[0-9]+_ok}    1     "start-up with a supply ramp of t_r us: 1 if the core started" \
    {bias_startup_r[0-9]+_us}    us    "start-up: time after the ramp until I_DAC stays within 1 % of its DC value" \
    {bias_startup_fail}          ramps "supply ramps after which the core sits in its zero-current state" \
    {bias_top_dnl_max_lsb}       LSB   "largest |DNL| of the twelve carry classes (segmented DAC), whole top, nominal devices" \
    {bias_gamma_err_max_lsb}     LSB   "|Gamma| at the bias core's I_T vs the RF table's ideal law, largest over codes and P, in the table's local step" \
    {bias_gamma_err_cal_lsb}     LSB   "the same with the full-scale (gain) error removed" \
    {bias_gamma_meff_max}        1     "largest effective code M x I_T,eff/I_T,ideal" \
    {bias_width_um}              um    "bias core layout: bounding box width (floor plan: <= 360 um)" \
    {bias_height_um}             um    "bias core layout: bounding box height (floor plan: <= 38 um)"

# ---- rows of our own (issue 4). Reasons say where each limit comes from.
dict set spec::own bias_dnl_all {
    brief "magnitude DAC DNL over all 256 codes, nominal devices (DC transfer)"
    brief_fig "< 0.5 LSB" paper_fig "not given"
    measure bias_dnl_max_lsb op < limit 0.5 unit LSB
    corners {typ slow fast} views {sch} owner bias_dc
    reason "the brief's DNL limit (row dnl) held on every code at each corner; the Monte Carlo row holds the 8 carry classes under mismatch"
}
dict set spec::own bias_mono_all {
    brief "magnitude DAC monotonic over all 256 codes, nominal devices"
    brief_fig "monotonic" paper_fig "not given"
    measure bias_mono_fail_codes op <= limit 0 unit codes
    corners {typ slow fast} views {sch} owner bias_dc reason "issue 4 bench 1"
}
dict set spec::own bias_tdac_mono {
    brief "termination DAC (6 bits) monotonic over all 64 codes"
    brief_fig "monotonic" paper_fig "not given"
    measure bias_tdac_mono_fail_codes op <= limit 0 unit codes
    corners {typ slow fast} views {sch} owner bias_dc
    reason "the termination trim (README: R_T with a 33rd TAR at 1/2..32 LSB) is picked by search; a non-monotonic code would make two codes alias"
}
dict set spec::own bias_top_dnl {
    brief "magnitude DNL of the major carries with the whole bias core in place (schematic and extracted)"
    brief_fig "< 0.5 LSB" paper_fig "not given"
    measure bias_top_dnl_max_lsb op < limit 0.5 unit LSB
    corners {typ slow fast} views {sch pex} owner bias_top
    reason "the brief's DNL limit; this bench reruns on the extracted netlist"
}
dict set spec::own bias_fs_low {
    brief "DAC full scale against the ideal PTAT law 3 mA/16 x T/300.15 K: not below"
    brief_fig "-" paper_fig "-"
    measure bias_fs_err_pct op >= limit -20.0 unit %
    corners {typ slow fast} views {sch} owner bias_dc
    reason "hand step 5: the 22 dB grid uses M up to 119 at slow; 20 % short of full scale moves that to M = 149, still inside 255 with the far cell's loss (the rppd corners alone give -12 %)"
}
dict set spec::own bias_fs_high {
    brief "DAC full scale against the ideal PTAT law: not above"
    brief_fig "-" paper_fig "-"
    measure bias_fs_err_pct op <= limit 20.0 unit %
    corners {typ slow fast} views {sch} owner bias_dc
    reason "a full scale 20 % high makes each LSB of |Gamma| 20 % coarser at the low end of the grid (M = 39 at fast, hand step 5: 1.1 % per step -> 1.3 %); the rppd corners alone give +14 %"
}
dict set spec::own bias_startup {
    brief "start-up with supply ramps of 1 us, 100 us, 1 ms: never left in the zero-current state"
    brief_fig "starts every time" paper_fig "not given"
    measure bias_startup_fail op <= limit 0 unit ramps
    corners {typ slow fast} views {sch} owner bias_startup reason "issue 4 bench 5"
}
dict set spec::own bias_line {
    brief "supply step 3.0 -> 3.6 -> 3.0 V (1 us edges) while awake: recovery to 1/2 LSB of |Gamma|"
    brief_fig "print it" paper_fig "not given"
    measure bias_line_recover_us op <= limit 2.0 unit us
    corners {typ slow fast} views {sch} owner bias_line
    reason "a supply step during a burst must not hold |Gamma| off its code longer than a wake from sleep does (row wake, 2 us)"
}
dict set spec::own drc_bias {
    brief "bias core layout: KLayout kit DRC, full deck without density"
    brief_fig "0 errors" paper_fig "-"
    measure bias_drc_errors op <= limit 0 unit errors
    corners {typ} views {layout} owner bias_flow reason "sign-off rule (issue 4)"
}
dict set spec::own lvs_bias {
    brief "bias core layout: KLayout kit LVS with device sizes against cells/bias/bias.spice"
    brief_fig "match" paper_fig "-"
    measure bias_lvs_match op >= limit 1 unit match
    corners {typ} views {layout} owner bias_flow reason "sign-off rule (issue 4)"
}
