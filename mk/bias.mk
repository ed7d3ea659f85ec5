# Glancel bias core (issue 4). Included from the main Makefile (B, TCLSH, exported PDK).
#   make bias        every bias bench on the schematic at typ, slow and fast (DC transfer of all
#                    codes, the whole top at 20 codes with |Gamma| through the RF table, 40-run
#                    Monte Carlo, wake, line step, start-up ramps, sleep and power), then the
#                    bias rows of the spec table (at most 3 ngspice jobs at once)
#   make mc          500-run Monte Carlo of the magnitude DAC at typ; report doc/bias_mc.md
#   make bias-test   tests/block_bias.tcl (what make test runs for this block)
BIAS_J      ?= 3
BIAS_CORNERS := typ slow fast
BIAS_ROWS   := wake,sleep,dnl,monotonic,power,bias_dnl_all,bias_mono_all,bias_tdac_mono,bias_top_dnl,bias_fs_low,bias_fs_high,bias_startup,bias_line

.PHONY: bias mc bias-test
bias: tools
	$(TCLSH) tools/bias_run.tcl -j $(BIAS_J) $(foreach c,$(BIAS_CORNERS),bias_power:$c bias_top:$c bias_wake:$c bias_dc:$c bias_line:$c bias_startup:$c bias_mc:$c:mc)
	$(TCLSH) tools/check.tcl -views sch -rows $(BIAS_ROWS)

mc: tools
	$(TCLSH) tools/run_bench.tcl bias_mc typ -mismatch 1 -param nruns=500 -tag n500
	$(TCLSH) tools/bias_mc_report.tcl $(B)/results/sch/bias_mc-n500.typ.dat -out doc/bias_mc.md

bias-test: tools
	$(TCLSH) tests/block_bias.tcl
