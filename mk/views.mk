# Glancel hand-over views, datasheet and sign-off report (issues 8 and 6). Included from the main
# Makefile (B, TCLSH, KPY, exported PDK).
#   make views         xschem symbols (views/sym), Verilog-A (views/va, checked in ngspice), LEFs
#   make lef           LEF of every block whose GDS exists (views/lef/{rfcore,tuner}.lef, committed;
#                      $(B)/lef/{bias,steer}.lef), each checked
#                      against its GDS and netlist (tools/lef_check.tcl); make lef-<block> for one
#   make datasheet     doc/datasheet.md + doc/img/*.png from the results at DS_CORNERS, DS_VIEW (pex:
#                      the extracted RF core and bias core; DS_VIEW=sch for the schematic)
#                      (it runs nothing: a missing result is named with the target that makes it)
#   make datasheet-typ the typ benches it needs, then the datasheet at typ into $(B)/datasheet/typ
#                      (what 'make' ends with; doc/ is only written by 'make datasheet')
#   make signoff       runs every flow of the sign-off (below, hours), then the report
#   make signoff-report doc/signoff.md from the results (tools/signoff.tcl; it runs nothing): the
#                      block results of $(B)/results with the use-case rows (depth, coverage, phase
#                      steps, noise) taken from the tuner-level tables ($(B)/results_tuner: real bias
#                      law, steering loading) where they exist
#   make gnuplot       install gnuplot-nox with apt-get when gnuplot is missing
DS_VIEW    ?= pex
DS_CORNERS ?= typ,slow,fast

.PHONY: views sym va lef datasheet datasheet-typ signoff signoff-run signoff-report gnuplot
views: sym va lef

sym: tools
	$(TCLSH) tools/gen_sym.tcl

va: tools
	$(TCLSH) tools/gen_va.tcl
	$(TCLSH) tools/va_check.tcl
	$(TCLSH) tools/check.tcl -rows va_model -views sch -corners typ

# LEF blocks: GDS, top cell, netlist, .subckt, and the pins that are inputs (globs)
LEF_rfcore   := $(B)/layout/rfcore_cells.gds rfcore_cells cells/rfcore/rfcore.spice rfcore
LEF_bias     := $(B)/layout/bias.gds bias cells/bias/bias.spice bias
LEF_IN_bias  := en a[0-7] c[0-5] t[0-3]
LEF_steer    := $(B)/steer/steer.gds steer cells/steer/steer.spice steer
LEF_IN_steer := bit[0-5] en
LEF_tuner    := $(B)/tuner/tuner.gds tuner cells/tuner/tuner.spice tuner
LEF_IN_tuner := en bit[0-5] a[0-7] c[0-5] t[0-3]
# where each LEF goes: the hand-over views (RF core, tuner) are committed under views/lef; the
# blocks inside the tuner get theirs in $(B)/lef (regenerated with their layouts, never stale)
LEF_DIR_rfcore := views/lef
LEF_DIR_tuner  := views/lef
LEF_DIR_bias   := $(B)/lef
LEF_DIR_steer  := $(B)/lef
# the RF core always (its layout is built here); the others when their GDS exists
LEF_BLOCKS   := rfcore $(foreach b,bias steer tuner,$(if $(wildcard $(word 1,$(LEF_$b))),$b))

lef: $(LEF_BLOCKS:%=lef-%)
lef-rfcore: layout
lef-%:
	@[ -n "$(LEF_$*)" ] || { echo "lef: unknown block '$*' (no LEF_$* in mk/views.mk)" >&2; exit 1; }
	KPY='$(KPY)' $(TCLSH) tools/gen_lef.tcl -gds $(word 1,$(LEF_$*)) -cell $(word 2,$(LEF_$*)) -out $(LEF_DIR_$*)/$*.lef -inputs '$(LEF_IN_$*)' \
	    -netlist $(word 3,$(LEF_$*)) -subckt $(word 4,$(LEF_$*))
	KPY='$(KPY)' $(TCLSH) tools/lef_check.tcl -lef $(LEF_DIR_$*)/$*.lef -gds $(word 1,$(LEF_$*)) -cell $(word 2,$(LEF_$*)) \
	    -netlist $(word 3,$(LEF_$*)) -subckt $(word 4,$(LEF_$*)) -name $*

gnuplot:
	@command -v gnuplot >/dev/null 2>&1 && exit 0; \
	echo "gnuplot not found: installing gnuplot-nox with apt-get"; \
	command -v apt-get >/dev/null 2>&1 || { echo "missing: gnuplot (no apt-get on this system: install gnuplot by its package manager)" >&2; exit 1; }; \
	S=; [ "$$(id -u)" = 0 ] || S=sudo; \
	$$S apt-get install -y -q gnuplot-nox >/dev/null 2>&1 || { $$S apt-get update -q >/dev/null 2>&1; $$S apt-get install -y -q gnuplot-nox; } \
	  || { echo "missing: gnuplot (apt-get install gnuplot-nox failed: install it by hand)" >&2; exit 1; }; \
	command -v gnuplot >/dev/null 2>&1 || { echo "missing: gnuplot (installed gnuplot-nox but no gnuplot on PATH)" >&2; exit 1; }

datasheet: tools gnuplot
	KPY='$(KPY)' $(TCLSH) tools/datasheet.tcl -view $(DS_VIEW) -corners $(DS_CORNERS)

# the typ inputs of the datasheet that 'make' does not build otherwise; its Monte Carlo is a short
# one (DS_MC_RUNS runs, aside in $(B)/datasheet/typ/mc: the 40-run one is make bias's)
DS_MC_RUNS ?= 8
DS_TYP := $(B)/results/sch/bias_wake.typ.txt $(B)/results/sch/bias_dc.typ.txt $(B)/results/sch/bias_power.typ.txt
$(B)/results/sch/bias_wake.typ.txt $(B)/results/sch/bias_dc.typ.txt $(B)/results/sch/bias_power.typ.txt: \
  $(B)/results/sch/%.typ.txt: benches/%.spice cells/bias/bias.spice cells/tar/tar.spice corners/corners.tcl
	$(TCLSH) tools/run_bench.tcl $* typ
$(B)/datasheet/typ/mc/sch/bias_mc.typ.txt: benches/bias_mc.spice cells/bias/bias.spice corners/corners.tcl
	$(TCLSH) tools/run_bench.tcl bias_mc typ -mismatch 1 -param nruns=$(DS_MC_RUNS) -results $(B)/datasheet/typ/mc

datasheet-typ: tools gnuplot layout $(DS_TYP) $(B)/datasheet/typ/mc/sch/bias_mc.typ.txt
	KPY='$(KPY)' $(TCLSH) tools/datasheet.tcl -view sch -corners typ -out $(B)/datasheet/typ/datasheet.md \
	    -img $(B)/datasheet/typ/img -mcresults $(B)/datasheet/typ/mc

# every flow the report reads; -k: a flow whose rows fail still leaves its results, the report
# then shows them as FAIL (a flow that does not run leaves them MISSING: also FAIL)
SIGNOFF_FLOWS := rfcore layout drc lvs pex bias bias-drc bias-lvs bias-pex steer steer-drc steer-lvs \
                 steer-pex tuner-drc tuner-lvs tuner-pex tuner-gamma lef
signoff-run: tools
	-$(MAKE) -k $(SIGNOFF_FLOWS)
	-@for c in $(CORNERS3); do $(TCLSH) tools/rfcore.tcl $$c -view pex || true; done

signoff: signoff-run
	$(MAKE) signoff-report

signoff-report:
	rm -rf $(B)/results_signoff && mkdir -p $(B)/results_signoff
	cp -r $(B)/results/. $(B)/results_signoff/
	@for v in sch pex; do t=$(B)/results_tuner/$$v; o=$(B)/results_signoff/$$v; \
	  if ls $$t/cancel.*.txt >/dev/null 2>&1; then \
	    echo "signoff: $$v use-case rows from the tuner-level tables ($$t)"; mkdir -p $$o; rm -f $$o/rf_noise.*.txt; \
	    cp $$t/cancel.*.txt $$t/coverage.*.txt $$t/tuner_gamma.*.txt $$t/tuner_noise.*.txt $$o/ || exit 1; \
	  else echo "signoff: $$v: no tuner-level results ($$t, make tuner-gamma): the RF core's own use-case rows stand"; fi; done
	$(TCLSH) tools/signoff.tcl -results $(B)/results_signoff
