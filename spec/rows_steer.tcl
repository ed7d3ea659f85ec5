# Glancel spec rows and measures of the phase decoder and bias steering block (issue 5).
# Sourced by spec/spec.tcl. The rows onehot, steer_err and steer_leak live in spec/spec.tcl
# (milestone 1); the rows below are the block's own, each with the reason for its limit.
# Benches: benches/steer_onehot.spice, benches/steer_switch.spice; layout flow tools/steer_flow.tcl.

dict set spec::own steer_overlap {
    brief "code change (neighbouring, far, B5 on/off, skewed inputs): no moment where two cells together take more than the full-scale current"
    brief_fig "<= full scale" paper_fig "not given"
    measure steer_overlap_fs op <= limit 1.0 unit FS
    corners {typ slow fast} views {sch} owner steer_switch
    reason "issue 5 bench 2. A cell takes the DC base current of its instantaneous base voltage (charging current excluded; benches/steer_switch.spice); two cells conduct when the second takes at least 1 LSB. Held on the schematic: the transient is the decoder's timing, which the extracted one-hot run does not cover (notes.md)"
}
dict set spec::own steer_settle {
    brief "settling time of the steered current after a code change, to 1/2 LSB"
    brief_fig "report" paper_fig "not given"
    measure steer_settle_ns op <= limit 50 unit ns
    corners {typ slow fast} views {sch} owner steer_switch
    reason "the phase code is set when the tuner wakes; the wake budget is 2 us (brief, issue 4). 50 ns keeps the steering under 2.5 % of it. The hold in the bench is 100 ns, so a transition that does not settle reports about 98 ns and fails"
}
dict set spec::own steer_sleep {
    brief "in sleep the decoder draws leakage only: decoder supply current asleep at 125 C"
    brief_fig "leakage only" paper_fig "not given"
    measure steer_sleep125_na op <= limit 100 unit nA
    corners {typ slow fast} views {sch pex} owner steer_onehot
    reason "10 % of the tuner's 1 uA sleep budget (brief row sleep); a static CMOS decoder asleep draws only leakage (nA), anything near 100 nA would be a static path"
}
dict set spec::own drc_steer {
    brief "decoder and switch column layout: KLayout kit DRC, full deck without density"
    brief_fig "0 errors" paper_fig "-"
    measure steer_drc_errors op <= limit 0 unit errors
    corners {typ} views {layout} owner steer_flow reason "sign-off rule"
}
dict set spec::own lvs_steer {
    brief "decoder and switch column layout: KLayout kit LVS with device sizes against cells/steer/steer.spice"
    brief_fig "match" paper_fig "-"
    measure steer_lvs_match op >= limit 1 unit match
    corners {typ} views {layout} owner steer_flow reason "sign-off rule"
}

# Measures of benches/steer_onehot.spice (onehot_errors, steer_error_lsb and offcell_leak_lsb are
# registered in spec/spec.tcl)
lappend spec::measures \
    {steer_ifs_ua}        uA    "full-scale base current I_B(FS) of a TAR cell at the corner (M = 255)" \
    {steer_lsb_na}        nA    "LSB of the steered current, I_B(FS)/255, at the corner" \
    {steer_ifs125_ua}     uA    "I_B(FS) at 125 C with the corner's process and supply" \
    {steer_leak125_na}    nA    "decoder leakage into the 31 off cells at 125 C (change with the bias current on)" \
    {steer_leak_na}       nA    "sum of the off cells' base currents at the corner's temperature" \
    {steer_offbase125_na} nA    "sum of the off cells' base currents at 125 C (their off-state junction current, from the trim bus)" \
    {steer_isel_max_v}    V     "highest isel voltage over the selected codes at full scale (bias core compliance)" \
    {steer_static_na}     nA    "decoder supply current with a code held (en = 1), worst code" \
    {steer_sleep_na}      nA    "decoder supply current asleep (en = 0), worst code, at the corner's temperature" \
    {steer_sleep125_na}   nA    "decoder supply current asleep (en = 0), worst code, at 125 C" \
    {steer_codes_run}     codes "codes the one-hot bench simulated (guard that the sweeps ran)"

# Measures of benches/steer_switch.spice
lappend spec::measures \
    {steer_overlap_fs}    FS    "largest sum of the two largest cells' currents while two cells conduct, / full scale" \
    {steer_second_fs}     FS    "largest current of the second-largest cell during code changes, / full scale" \
    {steer_peak_fs}       FS    "largest current of any one cell during code changes (settling overshoot), / full scale" \
    {steer_pin_peak_fs}   FS    "largest sum of positive base-pin currents (charging currents included), / delivered current" \
    {steer_settle_ns}     ns    "longest settling of the steered current to 1/2 LSB after a code change" \
    {steer_switch_pc}     pC    "largest charge the decoder draws from vdd in one code change" \
    {steer_idd_peak_ma}   mA    "peak decoder supply current during code changes"

# Layout flow (tools/steer_flow.tcl): steer_drc_errors, steer_lvs_match and steer_bbox_um2 match
# the generic patterns of spec/spec.tcl; the block's size:
lappend spec::measures \
    {steer_width_um}      um    "layout width along the line (x)" \
    {steer_height_um}     um    "layout height across the line (y)" \
    {steer_pitch_um}      um    "output pitch of the switch column (must equal the line section l_s)" \
    {steer_x_b1_um}       um    "x of output b1 from the layout cell's origin (for the top-level placer)"
