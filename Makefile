# clockless-bridge. `make` builds the library from source and runs sign-off; `make test` runs the tests.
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
#   make signoff          signoff run signoff/clockless_bridge.toml, whole
#   make hysteresis [CELLS=] [J=]  the hysteresis proof (src/clockless_bridge/hysteresis.py): every sequence of 1 to 4
#                         vectors on the Verilog models, and one covering stream a gate and corner on
#                         build/extracted/CELL.spice (after `make extract`), under build/hysteresis; writes
#                         HYSTERESIS_REPORT (default reports/hysteresis.md); without CELLS, every gate
#   make sizing [J=]      reports/sizing_TH22_1.md: the TH22 sizing sweep, ngspice in build/sizing (J= fewer slots)
#   make route-probe [CELLS=]  reports/route_probe.md: CELLS in rows R0 and MX among sg13g2_inv_1 and sg13g2_and2_1,
#                         routed by OpenROAD (Metal2-Metal5) under build/route_probe; ROUTE_PROBE_THREADS= (default nproc)
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV := build/venv
PY := $(VENV)/bin/python
CELLS ?= TH22_1
CONFIG := signoff/clockless_bridge.toml
export PYTHONPATH := $(CURDIR)/src

.PHONY: all tools setup spec layout lef views extract characterise compare signoff test sizing route-probe hysteresis

all: signoff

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

# Each built cell and its nearest kit cell (spec/cells.md).
PAIRS := TH22_1:sg13g2_and2_1 TH23_1:sg13g2_a21o_1 TH34W2_1:sg13g2_a221oi_1
KIT_CELLS = $(foreach p,$(PAIRS),$(word 2,$(subst :, ,$(p))))
compare: tools setup
	signoff extract $(CONFIG) $(KIT_CELLS)
	$(PY) -m clockless_bridge.characterise --kit $(KIT_CELLS) $(if $(J),-j $(J))
	$(PY) -m clockless_bridge.characterise.compare $(foreach p,$(PAIRS),--pair $(subst :, ,$(p)))

signoff: tools
	$(MAKE) extract
	$(MAKE) characterise
	signoff run $(CONFIG)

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

route-probe:
	python3 benches/route_probe/route_probe.py --tracks platform,lef --report reports/route_probe.md \
	  --make 'make route-probe CELLS="$(CELLS)"' $(if $(ROUTE_PROBE_THREADS),--threads $(ROUTE_PROBE_THREADS)) $(CELLS)
