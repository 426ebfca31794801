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
# Operating conditions: hapgem/kit/corners.toml alone decides which exist (issue 15); SHIPPED_<kit>
# are those the kit ships a Liberty of (compared with its tables). Read with the system python's
# tomllib, so that the list is known before the venv is.
CORNERS_TOML := hapgem/kit/corners.toml
conditions = $(shell $(PYTHON_BASE) -c "import tomllib; t = tomllib.load(open('$(CORNERS_TOML)', 'rb'))['$(1)'];   print(*[c for c, v in t.items() if '$(2)' != 'shipped' or 'shipped' in v])")
CORNERS_sky130 := $(call conditions,sky130,all)
CORNERS_sg13g2 := $(call conditions,sg13g2,all)
SHIPPED_sky130 := $(call conditions,sky130,shipped)
SHIPPED_sg13g2 := $(call conditions,sg13g2,shipped)
# The two conditions of the mission (issues 1-13): the samples and make bench keep to these.
CORNERS := signoff-check sensor-sleep
CELLS_sky130 := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 \
                sky130_fd_sc_hd__o21ai_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__fa_1
CELLS_sg13g2 := sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_a21oi_1 sg13g2_mux2_1
# Sequential cells (a spec each in hapgem/cells/specs/): clock gates, latch, scan flop, plain flop.
SEQ_CELLS_sky130 := sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__dlxtp_1 \
                    sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfxtp_1
SEQ_CELLS_sg13g2 := sg13g2_slgcp_1 sg13g2_dlhq_1 sg13g2_sdfbbp_1 sg13g2_dfrbpq_1

.PHONY: all install test characterize merge summary references bench clean

all: install characterize merge summary

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

install: $(VENV)/.installed

characterize: install
	$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),\
	  $(HAPGEM) characterize --kit $(k) --corner $(c) --cells $(CELLS_$(k)) $(SEQ_CELLS_$(k)) \
	    --out $(OUT) --tables $(OUT)/$(k)/$(c) --jobs $(JOBS) &&)) true

merge: install
	$(foreach k,$(KITS),$(foreach c,$(CORNERS_$(k)),$(HAPGEM) merge $(OUT) --kit $(k) --corner $(c) &&)) true

summary: install
	$(HAPGEM) summary $(OUT)

# GAPS.md, the figures not yet met, is printed before the tests.
test: install
	@cat GAPS.md
	$(PY) -m pytest -v -rA tests

# The project's copy of the reference documents, made by command, never retyped.
references:
	mkdir -p docs/references
	cp ../shared/references/* docs/references/

# What the default run costs (issue 13): the default set from an empty cache, accounted, the
# cache-hit re-run, ours against one process per point, the growth with cells; reports/performance.md.
bench: install
	$(HAPGEM) bench $(foreach k,$(KITS),--set $(k)="$(CELLS_$(k)) $(SEQ_CELLS_$(k))") --corners $(CORNERS) \
	  --jobs $(JOBS) --report reports/performance.md

clean:
	rm -rf build cache

# Accuracy (issue 3), on the signoff-check libraries that `make` writes; reports under reports/.
# At most ACC_JOBS ngspice processes, so that other work keeps cores.
ACC_JOBS ?= 4
ACC_REPORTS := reports/accuracy
.PHONY: compare verify paths power-study

compare: characterize merge
	$(foreach k,$(KITS),$(HAPGEM) compare $(OUT)/$(k)/signoff-check --kit $(k) --corner signoff-check \
	  --report $(ACC_REPORTS)/compare_$(k).md --check &&) true

verify: characterize merge
	$(foreach k,$(KITS),$(HAPGEM) verify $(OUT)/$(k)/signoff-check --kit $(k) --corner signoff-check \
	  --jobs $(ACC_JOBS) --report $(ACC_REPORTS)/verify_$(k).md &&) true

paths: characterize merge
	$(HAPGEM) paths --lib-dir $(OUT) --report $(ACC_REPORTS)/paths.md

power-study: install
	$(HAPGEM) power-study --jobs $(ACC_JOBS) --report reports/internal_power_study.md

# Every operating condition (issue 15): each shipped corner other than signoff-check compared with the
# kit's own tables exactly as signoff-check is (reports/corners/compare_<kit>_<corner>.md, histograms
# beside it), and which cells of each kit's library work at our low supply at every process and
# temperature (reports/corners/functional_<kit>.md).
CORNER_REPORTS := reports/corners
.PHONY: corners
corners: characterize merge
	$(foreach k,$(KITS),$(foreach c,$(filter-out signoff-check,$(SHIPPED_$(k))),\
	  $(HAPGEM) compare $(OUT)/$(k)/$(c) --kit $(k) --corner $(c) \
	    --report $(CORNER_REPORTS)/compare_$(k)_$(c).md &&)) true
	$(foreach k,$(KITS),$(HAPGEM) function-check --kit $(k) --corners $(filter sensor-sleep%,$(CORNERS_$(k))) --jobs $(JOBS) \
	  --report $(CORNER_REPORTS)/functional_$(k).md --csv build/functional_$(k).csv > /dev/null &&) true

# Sequential cells (issue 4), on the merged signoff-check libraries: timing against the kits' tables,
# and the OpenSTA checks of tests/cases/seq_sta.tcl (borrowing through each latch, gating checks on
# each clock gate) with the full tables. Reports under reports/sequential/.
SEQ_REPORTS := reports/sequential
SIGNOFF_LIB_sky130 := $(OUT)/sky130_fd_sc_hd__hapgem_tt_025C_1v80.lib
SIGNOFF_LIB_sg13g2 := $(OUT)/sg13g2_stdcell__hapgem_tt_025C_1v20.lib
.PHONY: sequential
sequential: characterize merge
	mkdir -p $(SEQ_REPORTS)
	$(foreach k,$(KITS),$(HAPGEM) compare $(OUT)/$(k)/signoff-check --kit $(k) --corner signoff-check \
	  --timing-report $(SEQ_REPORTS)/timing_$(k).md > /dev/null &&) true
	$(foreach k,$(KITS),$(foreach c,borrow gate,\
	  HAPGEM_LIBS=$(SIGNOFF_LIB_$(k)) \
	  HAPGEM_NETLIST=tests/cases/seq_$(c)_$(k).v HAPGEM_TOP=seq_$(c) HAPGEM_CHECK=$(c) \
	  sta -no_init -no_splash -exit tests/cases/seq_sta.tcl > $(SEQ_REPORTS)/sta_$(c)_$(k).rpt &&)) true

# The early power estimate (issue 5), on the merged libraries `make` writes: pe_mix mapped onto the
# shipped sky130 tt library (the mature reference) and onto each of ours; reports/power_estimate.md
# and its plot.
.PHONY: estimate
estimate: characterize merge
	$(HAPGEM) estimate --report reports/power_estimate.md --lib-dir $(OUT) --workdir build/estimate

# Whole designs (issue 14): pe_mix and a controller with a FIFO (tests/cases/), each mapped onto the
# kit's shipped library, then timed and powered by OpenSTA with the kit's library and with ours at
# signoff-check; the cells the mappings use are characterised through the cache. reports/designs.md.
# sky130's enable flop edfxtp has no spec yet (its next_state holds IQ, which the spec model does not
# take), so the mapping may not use it.
DESIGNS := pe_mix ctrl_fifo
DESIGN_DONT_USE_sky130 := sky130_fd_sc_hd__edfxtp_*
.PHONY: designs
designs: install
	mkdir -p reports
	{ echo "# Whole designs: the kit's library against ours"; echo; \
	  echo "Written by \`make designs\` (\`hapgem design\`, hapgem/estimate/design_check.py): each design mapped by Yosys"; \
	  echo "onto the kit's shipped library at signoff-check, then OpenSTA on that same netlist with the kit's"; \
	  echo "library and with ours: clock 10 ns, activity 0.1 on every net, no parasitics."; } > reports/designs.md
	$(foreach k,$(KITS),$(foreach d,$(DESIGNS),$(HAPGEM) design tests/cases/$(d).v --top $(d) --kit $(k) \
	  --corner signoff-check --jobs $(JOBS) --spice 100 --report reports/designs.md \
	  $(if $(DESIGN_DONT_USE_$(k)),--dont-use $(DESIGN_DONT_USE_$(k))) &&)) true

# A release: refused in one line while GAPS.md holds a row (a figure not yet met). Otherwise the
# release notes (the figures of the accuracy, sequential and power reports as they stand) are
# committed under releases/ and that commit is tagged v$(VERSION).
GAP_ROWS = $(shell grep -c '^| `' GAPS.md)
RELEASE_REPORTS = reports/accuracy/compare_*.md reports/accuracy/verify_*.md reports/accuracy/paths.md \
                  reports/sequential/timing_*.md reports/power_estimate.md
.PHONY: release
release:
	$(if $(filter-out 0,$(GAP_ROWS)),$(error make release refused: GAPS.md holds $(GAP_ROWS) figures not yet met))
	$(if $(shell echo '$(VERSION)' | grep -xE '[0-9]+\.[0-9]+\.[0-9]+'),,$(error make release: VERSION=x.y.z, got '$(VERSION)'))
	mkdir -p releases
	{ echo "# Hapgem $(VERSION)"; echo; \
	  echo "Commit $$(git rev-parse HEAD), $$(date -u +%F). GAPS.md is empty: every promised figure is met."; \
	  for f in $(RELEASE_REPORTS); do echo; cat $$f; done; } > releases/$(VERSION).md
	git add releases/$(VERSION).md
	git commit -q -m "Release $(VERSION): notes with the figures"
	git tag -a v$(VERSION) -m "Hapgem $(VERSION)"

# Liberty samples, committed: per kit and operating condition one combinational cell (full grids) and
# one flop on the CI sample's grids (the first point of every index; its header says so), as Hapgem
# writes them: samples/<kit>/<condition>/<cell>.lib. Read clean by OpenSTA and Yosys (tests/test_samples.py).
SAMPLES := samples
# `--sample` cuts every grid of a run, so the gate and the flop are two runs into one folder.
SAMPLE_GATE_sky130 := sky130_fd_sc_hd__inv_1
SAMPLE_FLOP_sky130 := sky130_fd_sc_hd__dfxtp_1
SAMPLE_GATE_sg13g2 := sg13g2_inv_1
SAMPLE_FLOP_sg13g2 := sg13g2_dfrbpq_1
SAMPLE_JOBS ?= 3
.PHONY: samples
samples: install
	$(foreach k,$(KITS),$(foreach c,$(CORNERS),\
	  $(HAPGEM) characterize --kit $(k) --corner $(c) --cells $(SAMPLE_GATE_$(k)) \
	    --out $(SAMPLES) --jobs $(SAMPLE_JOBS) && \
	  $(HAPGEM) characterize --kit $(k) --corner $(c) --cells $(SAMPLE_FLOP_$(k)) --sample 1 \
	    --out $(SAMPLES) --jobs $(SAMPLE_JOBS) &&)) true

# Netlist views side by side (issue 11, reports/extraction.md): the default cells characterised from
# the schematic and from the extracted netlists, combinational on full grids, sequential as the CI
# sample (first grid point); then every arc type against the kit's tables, and the pin-capacitance
# study (window x view, from the same cached decks). Tables on stdout, per-point CSV under build/.
VIEW_OUT := build/views
VIEWS := schematic extracted
.PHONY: views
views: install
	$(foreach k,$(KITS),$(foreach v,$(VIEWS),\
	  $(HAPGEM) characterize --kit $(k) --corner signoff-check --view $(v) --cells $(CELLS_$(k)) \
	    --out $(VIEW_OUT)/$(v)/comb --jobs $(ACC_JOBS) && \
	  $(HAPGEM) characterize --kit $(k) --corner signoff-check --view $(v) --cells $(SEQ_CELLS_$(k)) \
	    --sample 1 --out $(VIEW_OUT)/$(v)/seq --jobs $(ACC_JOBS) &&)) true
	$(foreach k,$(KITS),$(HAPGEM) view-study --kit $(k) \
	  $(foreach v,$(VIEWS),--lib $(v)=$(VIEW_OUT)/$(v)/comb/$(k)/signoff-check \
	                       --lib $(v)=$(VIEW_OUT)/$(v)/seq/$(k)/signoff-check) \
	  --pin-cap $(shell echo $(CELLS_$(k)) | tr ' ' ,) $(shell echo $(SEQ_CELLS_$(k)) | tr ' ' ,) \
	  --out $(VIEW_OUT)/pin_cap --jobs $(ACC_JOBS) --csv $(VIEW_OUT)/points_$(k).csv &&) true
