# clockless-bridge. `make` builds, proves and signs off every cell that [library] cells of
# signoff/clockless_bridge.toml names; `make test` runs the tests.
#   make                  the stages below, each printing '== stage NAME: COUNT' and its minutes (design review
#                         DR6): views (layout, LEF, extraction), characterise, hysteresis, route-probe, then
#                         `signoff run signoff/clockless_bridge.toml` whole; its last line is make's last line.
#                         Reports of the proof and the probe go under build/; nothing committed is written.
#   make CELLS="..."      the same with the build steps narrowed to CELLS (while working; signoff still judges
#                         every cell of the configuration)
#   make setup            the venv under build/venv (uv, from the image's Python 3.12.1)
#   make layout [CELLS=]  build/gds/CELL.gds from cells/CELL/layout.py (one process for all cells)
#   make lef              build/lef/CELL.lef from the GDS and the schematic
#   make views            copy the built views to their committed places (cells/CELL/CELL.lef, lib/*.lib,
#                         cells/CELL/CELL.v); never part of `make`
#   make extract          build/extracted/CELL.spice by `signoff extract`
#   make characterise [J=]  Liberty build/lib/*.lib (tt, ss) and Verilog build/verilog/CELL.v from ngspice
#                         runs on the extracted netlists of `make extract` (not remade here; a netlist older
#                         than its GDS stops it), under build/char (J= fewer slots than nproc)
#   make compare [J=]     after `make characterise`: the same benches on each cell's nearest kit cell
#                         (build/char_kit); writes reports/characterise_CELL.md, one a pair of PAIRS
#   make spec             spec/template.md from spec/template.toml
#   make signoff          signoff run signoff/clockless_bridge.toml, whole, on what is built (builds nothing)
#   make hysteresis [CELLS=] [J=]  the hysteresis proof (src/clockless_bridge/hysteresis.py): every sequence of 1 to 4
#                         vectors on the Verilog models, and one covering stream a gate and corner on
#                         build/extracted/CELL.spice (after `make extract`), under build/hysteresis; writes
#                         HYSTERESIS_REPORT (default reports/hysteresis.md); without CELLS, every gate
#   make sizing [J=]      reports/sizing_TH22_1.md: the TH22 sizing sweep, ngspice in build/sizing (J= fewer slots)
#   make route-probe [CELLS=]  ROUTE_PROBE_REPORT (default reports/route_probe.md): CELLS (single height) in rows R0 and MX among
#                         sg13g2_inv_1 and sg13g2_and2_1, routed by OpenROAD (Metal2-Metal5) under
#                         build/route_probe; ROUTE_PROBE_THREADS= (default nproc)
#   make cells            prints the default cell list (the configuration's)
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/clockless_bridge.toml
# The default cells: [library] cells of the signoff configuration, read from its one `cells = [...]` line
# (tests/test_makefile.py holds the two equal).
CONFIG_CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]$$/\1/p' $(CONFIG) | tr -d '",')
ifeq ($(strip $(CONFIG_CELLS)),)
$(error no cells read from the [library] cells line of $(CONFIG))
endif
CELLS ?= $(CONFIG_CELLS)
export PYTHONPATH := $(CURDIR)/src
# OpenROAD-flow-scripts of the image (the route probe's platform ihp-sg13g2)
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all cells tools setup spec layout lef views extract characterise compare signoff test sizing route-probe hysteresis

# A stage: its name and count, the command, then its minutes (design review DR6). A failing command stops make.
stage = @echo "== stage $(1): $(2)"; s=$$(date +%s); $(3); e=$$(( $$(date +%s) - s )); \
	printf '== stage %s done: %s, %d.%d min\n' '$(1)' '$(2)' $$((e / 60)) $$(( (e % 60) * 10 / 60 ))

NCELLS = $(words $(CELLS))
all:
	@rm -f build/signoff.out
	$(call stage,views,$(NCELLS) cell(s): layout$(,) LEF$(,) extraction ($(CELLS)),$(MAKE) --no-print-directory extract)
	$(call stage,characterise,$(NCELLS) cell(s) at tt and ss: ngspice decks on the extracted netlists$(,) Liberty$(,) Verilog,$(MAKE) --no-print-directory characterise)
	$(call stage,hysteresis,every gate$(if $(filter command line,$(origin CELLS)), of $(CELLS)): Verilog models over every sequence of 1 to 4 vectors$(,) covering streams at tt and ss,$(MAKE) --no-print-directory hysteresis HYSTERESIS_REPORT=build/hysteresis/report.md)
	$(call stage,route-probe,$(words $(PROBE_CELLS)) single-height cell(s) among kit cells in rows R0 and MX$(,) routed by OpenROAD,$(MAKE) --no-print-directory route-probe ROUTE_PROBE_REPORT=build/route_probe/report.md)
	$(call stage,signoff,signoff run $(CONFIG)$(,) whole,$(MAKE) --no-print-directory signoff)
	@tail -n 1 build/signoff.out

, := ,

cells:
	@echo $(CELLS)

tools:
	python3 src/clockless_bridge/tools.py signoff klayout magic netgen ngspice

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	@test -x $(PY312) || { echo "setup: the image's Python 3.12.1 is missing: $(PY312)" >&2; exit 1; }
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check uv==0.9.30
	$(VENV)/bin/uv pip install --quiet --python $(PY) -r pyproject.toml --extra test
	$(VENV)/bin/uv pip install --quiet --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	touch $@

spec: setup
	$(PY) -m clockless_bridge.template --md spec/template.md

layout: setup
	$(PY) -m clockless_bridge.layout.build $(CELLS)

lef: layout
	for c in $(CELLS); do $(PY) -m clockless_bridge.lef --gds build/gds/$$c.gds --cdl cells/$$c/$$c.cdl --out build/lef/$$c.lef; done

views:
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; cp build/verilog/$$c.v cells/$$c/$$c.v; done
	mkdir -p lib && cp build/lib/*.lib lib/

extract: tools lef
	signoff extract $(CONFIG) $(CELLS)

characterise: setup
	$(PY) -m clockless_bridge.characterise $(CELLS) $(if $(J),-j $(J))

# Each built cell and its nearest kit cell (spec/cells.md); CELL:KIT:N where N kit cells stand for one cell.
PAIRS := TH22_1:sg13g2_and2_1 TH23_1:sg13g2_a21o_1 TH34W2_1:sg13g2_a221oi_1 TH22R_1:sg13g2_dlhrq_1 \
	ISO_NULL_1:sg13g2_and2_1:2
KIT_CELLS = $(sort $(foreach p,$(PAIRS),$(word 2,$(subst :, ,$(p)))))
compare: tools setup
	signoff extract $(CONFIG) $(KIT_CELLS)
	$(PY) -m clockless_bridge.characterise --kit $(KIT_CELLS) $(if $(J),-j $(J))
	$(PY) -m clockless_bridge.characterise.compare $(foreach p,$(PAIRS),--pair $(wordlist 1,2,$(subst :, ,$(p))) \
	  $(if $(word 3,$(subst :, ,$(p))),--per $(word 1,$(subst :, ,$(p))) $(word 3,$(subst :, ,$(p)))))

# Signoff's whole output is kept in build/signoff.out (its last line is the verdict; .ci/run reads it).
signoff: tools
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.out

test: setup
	python3 src/clockless_bridge/tools.py ngspice iverilog
	$(PY) -m pytest -q

HYSTERESIS_REPORT ?= reports/hysteresis.md
HYST_CELLS = $(if $(filter command line,$(origin CELLS)),$(CELLS))
hysteresis: setup
	python3 src/clockless_bridge/tools.py ngspice iverilog
	$(PY) -m clockless_bridge.hysteresis $(HYST_CELLS) $(if $(J),-j $(J)) --report $(HYSTERESIS_REPORT) \
	  --run '`make hysteresis$(if $(HYST_CELLS), CELLS="$(HYST_CELLS)")`'

sizing: setup
	$(PY) -m clockless_bridge.sizing $(if $(J),-j $(J))

ROUTE_PROBE_REPORT ?= reports/route_probe.md
# The probe places rows of the kit's CoreSite; a double-height cell (its own SITE, lef/clockless_bridge_sites.lef)
# is not probed: signoff/pending row release1:route_probe:LSUP_DR_1 (it is routed in the block ncl_fa1).
DOUBLE_CELLS := LSUP_DR_1
PROBE_CELLS = $(filter-out $(DOUBLE_CELLS),$(CELLS))
route-probe:
	python3 src/clockless_bridge/tools.py openroad
	$(if $(filter $(DOUBLE_CELLS),$(CELLS)),@echo "route-probe: not probed (double height): $(filter $(DOUBLE_CELLS),$(CELLS))")
	$(if $(PROBE_CELLS),python3 benches/route_probe/route_probe.py --tracks platform$(,)lef --report $(ROUTE_PROBE_REPORT) \
	  --make 'make route-probe CELLS="$(PROBE_CELLS)"' $(if $(ROUTE_PROBE_THREADS),--threads $(ROUTE_PROBE_THREADS)) $(PROBE_CELLS))
