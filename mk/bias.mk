# Glancel bias core (issue 4). Included from the main Makefile (B, TCLSH, exported PDK).
#   make bias        every bias bench on the schematic at typ, slow and fast (DC transfer of all
#                    codes, the whole top at 20 codes with |Gamma| through the RF table, 40-run
#                    Monte Carlo, wake, line step, start-up ramps, sleep and power), then the
#                    bias rows of the spec table (at most 3 ngspice jobs at once)
#                    and the wake at codes 1, 16, 64, 128 ($(B)/results_bias_extra: the worst code)
#   make mc          500-run Monte Carlo of the magnitude DAC at typ ($(B)/results_mc); report doc/bias_mc.md
#   make bias-layout kit PCells + cells/bias/layout.tcl -> $(B)/layout/bias.gds (bounding box -> results)
#   make bias-drc    kit DRC, full deck, --no_density          make bias-lvs   kit LVS, deep, sizes
#   make bias-pex    klayout-pex 2.5D CC -> $(B)/pex/bias_pex.spice, then the wake, whole-top (DNL)
#                    and sleep/power benches on the extracted view at typ, slow and fast
#   make bias-test   tests/block_bias.tcl (what make test runs for this block)
BIAS_J      ?= 3
BIAS_CORNERS := typ slow fast
BIAS_ROWS   := wake,sleep,dnl,monotonic,power,bias_dnl_all,bias_mono_all,bias_tdac_mono,bias_top_dnl,bias_fs_low,bias_fs_high,bias_startup,bias_line

.PHONY: bias mc bias-test bias-layout bias-drc bias-lvs bias-pex
BIAS_FLOW = KPY='$(KPY)' $(TCLSH) tools/layout/bias_flow.tcl
bias: tools
	$(TCLSH) tools/bias_run.tcl -j $(BIAS_J) $(foreach c,$(BIAS_CORNERS),bias_power:$c bias_top:$c bias_wake:$c bias_dc:$c bias_line:$c bias_startup:$c bias_mc:$c:mc)
	$(TCLSH) tools/bias_run.tcl -j $(BIAS_J) -results $(B)/results_bias_extra $(foreach c,$(BIAS_CORNERS),$(foreach m,1 16 64 128,bias_wake:$c,code=$m@m$m))
	$(TCLSH) tools/check.tcl -views sch -rows $(BIAS_ROWS)
	@grep -H wake_settle_us $(B)/results_bias_extra/sch/*.txt

mc: tools
	$(TCLSH) tools/run_bench.tcl bias_mc typ -mismatch 1 -param nruns=500 -tag n500 -results $(B)/results_mc
	$(TCLSH) tools/bias_mc_report.tcl $(B)/results_mc/sch/bias_mc-n500.typ.dat -out doc/bias_mc.md

bias-test: tools
	$(TCLSH) tests/block_bias.tcl

bias-layout: tools
	$(BIAS_FLOW) layout

bias-drc: bias-layout
	$(BIAS_FLOW) drc

bias-lvs: bias-layout
	$(BIAS_FLOW) lvs

bias-pex: bias-layout $(B)/pex-venv/bin/kpex
	$(BIAS_FLOW) pex
	$(TCLSH) tools/bias_run.tcl -j $(BIAS_J) -view pex -dut $(B)/pex/bias_pex.spice -dut cells/tar/tar.spice \
	    $(foreach c,$(BIAS_CORNERS),bias_power:$c bias_top:$c bias_wake:$c)
	$(TCLSH) tools/check.tcl -views pex -rows wake,sleep,power,bias_top_dnl
