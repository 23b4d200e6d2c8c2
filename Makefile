# clockless-bridge. `make` builds the library from source and runs sign-off; `make test` runs the tests.
#   make setup            the venv under build/venv (uv, from the image's Python 3.12.1)
#   make layout [CELLS=]  build/gds/CELL.gds from cells/CELL/layout.py (one process for all cells)
#   make lef              build/lef/CELL.lef from the GDS and the schematic
#   make views            copy the built views to their committed places (cells/CELL/CELL.lef); never part of `make`
#   make extract          build/extracted/CELL.spice by `signoff extract`
#   make spec             spec/template.md from spec/template.toml
#   make signoff          signoff run signoff/clockless_bridge.toml, whole
#   make sizing [J=]      reports/sizing_TH22_1.md: the TH22 sizing sweep, ngspice in build/sizing (J= fewer slots)
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV := build/venv
PY := $(VENV)/bin/python
CELLS ?= TH22_1
CONFIG := signoff/clockless_bridge.toml
export PYTHONPATH := $(CURDIR)/src

.PHONY: all tools setup spec layout lef views extract signoff test sizing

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
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; done

extract: tools lef
	signoff extract $(CONFIG) $(CELLS)

signoff: tools lef
	signoff run $(CONFIG)

test: setup
	$(PY) -m pytest -q

sizing: setup
	$(PY) -m clockless_bridge.sizing $(if $(J),-j $(J))
