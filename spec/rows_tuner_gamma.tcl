# Tuner-level Gamma table (tools/tuner_gamma.tcl): the RF core's table rebuilt with the real bias
# core's DAC law and the steering column on every TAR base (cells/tuner/tuner.spice), held
# against direct simulations of the whole tuner. Sourced by spec/spec.tcl.
# The use-case rows (depth22, coverage, phase_mono, noise) are the RF core's own rows of
# spec/spec.tcl, held on the tuner-level results folder (build/results_tuner) by
#   tclsh tools/check.tcl -results build/results_tuner -rows depth22,coverage,phase_mono,noise,tuner_gamma_valid
dict set spec::own tuner_gamma_valid {
    brief "the tuner-level Gamma table agrees with direct simulation of the whole tuner (real bias core, steering, RF core)"
    brief_fig "-" paper_fig "-"
    measure tuner_valid_err op <= limit 0.005 unit 1
    corners {typ slow fast} views {sch pex} owner tuner_direct
    reason "the depth and coverage figures are computed on the table, so its distance from the whole tuner bounds how far they can be from the tuner's own: at 22 dB isolation 20 dB leaves a residual of 0.0079 (|A|/10), the table adds at most 0.5 x 0.005 = 0.0025 to it. 0.005 is also under a third of the RF core table's own distance from the whole tuner (0.010-0.018 at typ, the effects this table adds) and 3 % of the smallest |Gamma| the 22 dB grid uses (0.16)"
}
lappend spec::measures \
    {law_points}            1   "codes the bias-law bench read (256 + 64 + 16)" \
    {ysteer_points}         1   "output admittances the steering/bias output bench wrote" \
    {tuner_valid_err}       1   "largest |Gamma_table - Gamma_direct| over the validation points at 60 GHz" \
    {tuner_valid_points}    1   "(M,P) points the whole-tuner direct bench simulated" \
    {tuner_meff_255}        1   "M_eff at code 255: the ideal-law code with the same transport current" \
    {tuner_it_fs_ua}        uA  "transport current of the selected TAR at M = 255 (bias core law)" \
    {tuner_steer_dcoff_ff}  fF  "steering column: added off capacitance per off cell at 60 GHz (at the emitter)" \
    {tuner_steer_dgoff_us}  uS  "steering column: added off conductance per off cell at 60 GHz (at the emitter)" \
    {tuner_law_interp_lsb}  LSB "bias-law interpolation check: held-out magnitude codes (48, 160) vs their neighbours' interpolation, in LSB of the base current" \
    {tuner_vtrim_sup_mv}    mV  "trim bus: largest deviation from the straight line through codes 1 and 15 (every code is simulated; for the record)" \
    {tuner_model_fit_rel}   1   "largest relative residual of the blocks' G + jwC bench models over 57-64 GHz" \
    {tuner_model_mutual}    1   "largest neighbour mutual admittance of the steering outputs relative to the self admittance (not modelled)"
