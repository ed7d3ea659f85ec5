# Glancel layout flow (issue 3). Included from the main Makefile (which sets B, TCLSH, KPY and
# exports PDK); everything it writes goes under $(B).
#   make layout      kit PCells + Magic scripts -> $(B)/layout/{tar_unit,rfcore_cells,rfcore_cells_pex}.gds
#   make drc         kit KLayout DRC (full deck, --no_density) of all three -> results
#   make lvs         kit KLayout LVS (deep, sizes compared) against netlists generated from cells/*.spice
#   make pex-venv    Python 3.12 venv with klayout-pex in $(B)/pex-venv
#   make pex         klayout-pex 2.5D CC of the extraction variant -> $(B)/pex/rfcore_cells_pex.spice,
#                    ngspice smoke deck, node capacitances vs the schematic ($(B)/pex/report.txt)
#   make layout-test tests/layout.tcl: real layouts clean, planted faults caught (about 1.5 min)
# Results: $(B)/results/layout/{tar,rfcore}_{layout,drc,lvs}.typ.txt
B      ?= build
TCLSH  ?= tclsh
KPY    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# klayout-pex needs Python 3.12: python3.12 on PATH, else pyenv's newest 3.12
PY312  ?= $(shell if python3.12 -c '' >/dev/null 2>&1; then command -v python3.12; \
            else v=$$(pyenv versions --bare 2>/dev/null | grep '^3\.12' | tail -1); \
            [ -n "$$v" ] && PYENV_VERSION=$$v pyenv which python3.12 2>/dev/null; fi)
KPEX_VERSION ?= 0.6.12

LAYOUT_FLOW := tools/layout/flow.tcl tools/layout/flowlib.tcl tools/lib.tcl
LAYOUT_SRC  := cells/tar/layout.tcl cells/rfcore/layout.tcl tools/layout/gen_pcells.py \
               tools/layout/gds_tool.py spec/design.tcl $(LAYOUT_FLOW)
LAYOUT_RES  := $(B)/results/layout
LAYOUT_RUN   = KPY='$(KPY)' $(TCLSH) tools/layout/flow.tcl

.PHONY: layout drc lvs pex pex-venv layout-test
layout: $(LAYOUT_RES)/rfcore_layout.typ.txt
drc: $(LAYOUT_RES)/rfcore_drc.typ.txt
lvs: $(LAYOUT_RES)/rfcore_lvs.typ.txt
pex: $(B)/pex/report.txt
pex-venv: $(B)/pex-venv/bin/kpex

# one run writes the tar_* and rfcore_* results; the rfcore file stands for both
$(LAYOUT_RES)/rfcore_layout.typ.txt: $(LAYOUT_SRC)
	$(LAYOUT_RUN) layout

$(LAYOUT_RES)/rfcore_drc.typ.txt: $(LAYOUT_RES)/rfcore_layout.typ.txt $(LAYOUT_FLOW)
	$(LAYOUT_RUN) drc

$(LAYOUT_RES)/rfcore_lvs.typ.txt: $(LAYOUT_RES)/rfcore_layout.typ.txt $(LAYOUT_FLOW) \
		tools/layout/lvs_netlist.tcl cells/tar/tar.spice cells/rfcore/rfcore.spice
	$(LAYOUT_RUN) lvs

$(B)/pex-venv/bin/kpex:
	@[ -n "$(PY312)" ] || { echo "missing: Python 3.12 for klayout-pex (set PY312=/path/to/python3.12)" >&2; exit 1; }
	rm -rf $(B)/pex-venv
	$(PY312) -m venv $(B)/pex-venv
	$(B)/pex-venv/bin/pip install -q klayout-pex==$(KPEX_VERSION)
	@$(B)/pex-venv/bin/kpex --version

$(B)/pex/report.txt: $(B)/pex-venv/bin/kpex $(LAYOUT_RES)/rfcore_layout.typ.txt $(LAYOUT_FLOW) \
		cells/tar/tar.spice cells/rfcore/rfcore.spice corners/corners.tcl
	$(LAYOUT_RUN) pex

layout-test:
	KPY='$(KPY)' $(TCLSH) tests/layout.tcl
