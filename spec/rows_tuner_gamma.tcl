# Tuner-level Gamma table (tools/tuner_gamma.tcl): the RF core's table rebuilt with the real bias
# core's DAC law and the steering column on every TAR base (cells/tuner/tuner.spice), held
# against direct simulations of the whole tuner. Sourced by spec/spec.tcl.
# The use-case rows (depth22, coverage, phase_mono, noise) are the RF core's own rows of
# spec/spec.tcl, held on the tuner-level results folder (build/results_tuner) by
#   tclsh tools/check.tcl -results build/results_tuner -rows depth22,coverage,phase_mono,noise,tuner_gamma_valid
dict set spec::own tuner_gamma_valid {
    brief "the tuner-level Gamma table agrees with direct simulation of the whole tuner (real bias core, steering, RF core)"
    brief_fig "-" paper_fig "-"
    measure tuner_valid_err op <= limit 0.02 unit 1
    corners {typ slow fast} views {sch pex} owner tuner_direct
    reason "the table feeds the depth and coverage figures; 0.02 is 12 % of the smallest |Gamma| the 22 dB grid uses (0.16). The composed table is built from bench models of the blocks' small-signal loading (per-output admittances); the direct bench is the whole netlist. 0.02 of |dGamma| moves the depth of a 22 dB phasor by at most 20 log10(1 + 0.5*0.02/0.08)... the checker guards model errors, not depth (the depth row does)"
}
lappend spec::measures \
    {law_points}            1   "codes the bias-law bench read (256 + 64 + 16)" \
    {ysteer_points}         1   "output admittances the steering/bias output bench wrote" \
    {tuner_valid_err}       1   "largest |Gamma_table - Gamma_direct| over the validation points at 60 GHz" \
    {tuner_valid_points}    1   "(M,P) points the whole-tuner direct bench simulated" \
    {tuner_meff_255}        1   "M_eff at code 255: the ideal-law code with the same transport current" \
    {tuner_it_fs_ua}        uA  "transport current of the selected TAR at M = 255 (bias core law)" \
    {tuner_steer_dcoff_ff}  fF  "steering column: added off capacitance per off cell at 60 GHz (at the emitter)" \
    {tuner_steer_dgoff_us}  uS  "steering column: added off conductance per off cell at 60 GHz (at the emitter)"
