# Hapgem: `make` runs the default characterisation, `make test` the tests.
# Job control stays thin: make drives, joblib parallelises inside Python.
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
HAPGEM := $(PY) -m hapgem
OUT ?= build/lib
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

KITS := sky130 sg13g2
CORNERS := signoff-check sensor-sleep
CELLS_sky130 := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 \
                sky130_fd_sc_hd__o21ai_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__fa_1
CELLS_sg13g2 := sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_a21oi_1 sg13g2_mux2_1

.PHONY: all install test characterize merge summary references bench clean

all: install characterize merge summary

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

install: $(VENV)/.installed

characterize: install
	$(foreach k,$(KITS),$(foreach c,$(CORNERS),\
	  $(HAPGEM) characterize --kit $(k) --corner $(c) --cells $(CELLS_$(k)) --out $(OUT) --jobs $(JOBS) &&)) true

merge: install
	$(foreach k,$(KITS),$(foreach c,$(CORNERS),$(HAPGEM) merge $(OUT) --kit $(k) --corner $(c) &&)) true

summary: install
	$(HAPGEM) summary $(OUT)

test: install
	$(PY) -m pytest -v -rA tests

# The project's copy of the reference documents, made by command, never retyped.
references:
	mkdir -p docs/references
	cp ../shared/references/* docs/references/

bench: install
	$(HAPGEM) bench --kit sky130 --corner signoff-check --cell sky130_fd_sc_hd__o21ai_2 --jobs $(JOBS)

clean:
	rm -rf build cache
