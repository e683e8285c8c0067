# leakheader-cellkit. Two commands on a fresh machine:  make setup  (install + build)  and  make test
export PDK_ROOT ?= /opt/pdk
# the kit, in one place (make cells KIT=...): our code reads LHC_KIT (cellkit/kit.py), the
# kit's own scripts PDK; an LHC_KIT already in the environment is kept
KIT ?= $(or $(LHC_KIT),ihp-sg13g2)
export LHC_KIT := $(KIT)
export PDK := $(KIT)
SYS_PYTHON ?= /opt/eda/bin/python
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: setup all cells views views-check characterise datasheets test check unmet release clean
-include sensor/sensor.mk
-include block/block.mk

# venv on top of the EDA Python (it carries the klayout module the kit decks use)
$(VENV)/.done: Makefile
	$(SYS_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q pytest pytest-xdist matplotlib pdkmaster c4m-pdk-ihpsg13g2
	touch $@

setup: $(VENV)/.done all

all: cells views

cells: $(VENV)/.done
	$(PY) -m cellkit.build --library -o build/gds/leakheader_cellkit.gds

# LEF, Verilog and Liberty (from the committed characterisation results in lib/) into build/views
views: $(VENV)/.done
	$(PY) -m cellkit.views --out build/views --char lib

views-check: $(VENV)/.done
	$(PY) -m cellkit.views --check

# full ngspice characterisation of every cell at every corner (not in CI): results and
# Liberty into lib/, pre- vs post-layout and the kit cells on our bench, the comparison
# tables into reports/ and README.md
characterise: $(VENV)/.done
	$(PY) -m cellkit.char -j $(JOBS)
	$(PY) -m cellkit.views
	$(PY) -m cellkit.char.prepost -j $(JOBS)
	$(PY) -m cellkit.char.kitbench -j $(JOBS)
	$(PY) -m cellkit.views.report

datasheets: $(VENV)/.done
	$(PY) -m cellkit.views.datasheet

# full library check outside pytest: DRC, abutment, LVS of every variant and the sweep
check: $(VENV)/.done
	$(PY) -m verify.library --out build/verify --jobs $(JOBS)

test: $(VENV)/.done
	$(PY) -m pytest -ra --durations=15 tests

# the one list of unmet figures (unmet.toml), printed with its row count
unmet: $(VENV)/.done
	$(PY) -m verify.unmet

# tag v<version> with release notes; refused (exit 2, the list printed) while unmet.toml holds a row
release: $(VENV)/.done
	$(PY) tools/release.py

clean:
	rm -rf build
