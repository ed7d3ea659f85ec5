# Glancel -- 60 GHz leakage-cancelling impedance tuner on IHP SG13G2.
#   make        the main job: tool check, hand analysis, the benches that exist, at typ
#   make test   the test suite CI runs (ends with 'N passed, M failed')
# Other targets: hand spec check corners mc clean; views datasheet signoff (mk/views.mk).
# Everything generated goes to build/.
SHELL  := /bin/bash
TCLSH  ?= tclsh
KPY    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
export PDK := ihp-sg13g2
B      := build
# benches that run today, and the corners of make/make check
BENCHES_TYP := tar_cell line_ladder
CORNERS3    := typ slow fast

.PHONY: all test tools hand spec check corners mc clean line rfcore
# the included block rules come first: without this the first of them (layout) was the default
.DEFAULT_GOAL := all
include mk/layout.mk
# blocks' own rules (mk/<block>.mk)
-include $(filter-out mk/layout.mk,$(wildcard mk/*.mk))
all: tools hand $(BENCHES_TYP:%=$(B)/results/sch/%.typ.txt)
	$(TCLSH) tools/rfcore.tcl typ
	$(MAKE) --no-print-directory datasheet-typ
	@echo "make: hand analysis in $(B)/hand/report.txt, results in $(B)/results/, Gamma table views/gamma/typ.tsv, datasheet (typ) $(B)/datasheet/typ/datasheet.md"

# RF core characterisation (issue 3) at typ, slow and fast: Gamma tables views/gamma/<corner>.tsv
rfcore: tools
	@for c in $(CORNERS3); do $(TCLSH) tools/rfcore.tcl $$c || exit 1; done
	$(TCLSH) tools/check.tcl -views sch -rows depth22,coverage,phase_mono,coff,noise,node_uniform,gamma_model

# ---- one clear line naming what is missing -------------------------------------------------
tools:
	@fail() { echo "missing: $$1" >&2; exit 1; }; \
	for t in ngspice magic klayout netgen openvaf xschem $(TCLSH); do \
	  command -v $$t >/dev/null 2>&1 || fail "tool '$$t' not found on PATH"; done; \
	[ -n "$$PDK_ROOT" ] || fail "PDK_ROOT is not set (it must hold ihp-sg13g2)"; \
	[ -d "$$PDK_ROOT/ihp-sg13g2" ] || fail "PDK ihp-sg13g2 not found under PDK_ROOT=$$PDK_ROOT"; \
	[ -f "$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" ] || fail "the kit's KLayout DRC deck (run_drc.py)"; \
	command -v $(KPY) >/dev/null 2>&1 || fail "the kit's python '$(KPY)' (set KPY or PYTHON_EXE)"; \
	$(KPY) -c 'import klayout.db, pandas, yaml, docopt' 2>/dev/null || fail "python modules klayout, pandas, yaml, docopt in '$(KPY)' (the kit's run_drc.py/run_lvs.py need them)"; \
	echo "tools: ngspice magic klayout netgen openvaf xschem tclsh, $(KPY), PDK ihp-sg13g2: ok"

# ---- hand analysis (fed by the TAR cell bench at three corners) ----------------------------
$(B)/results/sch/tar_cell.%.txt: benches/tar_cell.spice cells/tar/tar.spice corners/corners.tcl tools/run_bench.tcl spec/spec.tcl
	$(TCLSH) tools/run_bench.tcl tar_cell $*

$(B)/gen/line31.spice: tools/gen_line.tcl spec/design.tcl
	$(TCLSH) tools/gen_line.tcl -o $@

$(B)/gen/line31_bare.spice: tools/gen_line.tcl spec/design.tcl
	$(TCLSH) tools/gen_line.tcl -lead_in 0 -lead_end 0 -stub_ff 0 -stub_rf_ff 0 -stub_nt_ff 0 -o $@

$(B)/results/sch/line_ladder.typ.txt: benches/line_ladder.spice $(B)/gen/line31_bare.spice
	$(TCLSH) tools/run_bench.tcl line_ladder typ

hand: tools $(CORNERS3:%=$(B)/results/sch/tar_cell.%.txt)
	@mkdir -p $(B)/hand
	$(TCLSH) hand/hand.tcl > $(B)/hand/report.txt.tmp && mv $(B)/hand/report.txt.tmp $(B)/hand/report.txt
	@grep -v '^HAND ' $(B)/hand/report.txt

spec:
	@$(TCLSH) tools/spec_print.tcl

# hold every present result against the table; a missing figure is a FAIL
check:
	$(TCLSH) tools/check.tcl

# full PVT of the benches that exist (long; not in CI)
corners: tools
	@for c in $$($(TCLSH) <<< 'source corners/corners.tcl; puts [corners::all_known]'); do \
	  $(TCLSH) tools/run_bench.tcl tar_cell $$c || exit 1; done
	$(TCLSH) tools/check.tcl -rows coff

test: tools
	$(TCLSH) tests/run.tcl

clean:
	rm -rf $(B)

# planted faults (issue 7): every required fault planted in a copy and caught by its named check
.PHONY: faults
faults: tools
	$(TCLSH) tests/faults.tcl
