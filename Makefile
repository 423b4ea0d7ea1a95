# udamp-labs flow. Tool runs live here; Python (udamp) judges their reports.
# Variables can be overridden per run, so fault runs use their own folders:
#   make BUILD=build/faults/cc_open FAULT=cc_open lvs
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
# rustup's proxies (cargo, rustc) keep their settings in RUSTUP_HOME, else in ~/.rustup: a package
# build that probes for a Rust compiler must find this machine's, and write nothing into HOME
export RUSTUP_HOME ?= /root/.rustup
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
CELL := udamp_ota
BUILD ?= build
FAULT ?= none
GDS ?= $(BUILD)/$(CELL).gds
VENV := .venv
# the venv that `make setup` builds, or an udamp already on PATH (a developer install)
UDAMP ?= $(if $(wildcard $(VENV)/bin/udamp),$(VENV)/bin/udamp,udamp)

MAIN_STEPS := hand sim grade tile-pair tile-cap signoff lef-check model
.PHONY: all setup main $(addprefix main-,$(MAIN_STEPS)) test char gds drc lvs pex lef model signoff unmet readme sheet release clean
all: main

# The README's two commands: `make main` (lab 1's hand analysis, the lab 3 suite at typical, a lab 2
# hand-in graded, a pair tile and a cap tile built and checked, the layout signed off, its LEF
# written and checked, the behavioural model held against the cell) and `make test`.
setup:
	bash scripts/setup.sh

# Every step runs even when an earlier one failed; the last line names each step that failed.
main: setup
	@failed=""; for step in $(MAIN_STEPS); do \
	  $(MAKE) --no-print-directory main-$$step || failed="$$failed $$step"; done; \
	if [ -z "$$failed" ]; then echo "main: every step passed ($(MAIN_STEPS))"; \
	else echo "main: FAIL:$$failed"; exit 1; fi

main-hand:
	$(VENV)/bin/udamp hand lab1 --ibias 20u --L 0.5u
main-sim:
	$(VENV)/bin/udamp sim lab3 --corners typ --temp 27
main-grade:
	$(VENV)/bin/udamp grade lab2 -- tests/cases/s07.spice
main-tile-pair:
	$(VENV)/bin/udamp tile pair --pattern ABBA --fingers 4 --dummies --guard ntap
main-tile-cap:
	$(VENV)/bin/udamp tile cap --unit 20f --count 8 --centroid
main-signoff: signoff
main-lef-check: lef-check
main-model: model

# The tests leave their run in $(BUILD)/ci: the measured tables (*.txt), the figure records
# (figures/*.json), the curves behind the plots (curves/*.json) and pytest's junit XML. Then the
# datasheet is made again from that run (its unmet list needs pytest's outcomes, so it comes
# after pytest) and held against the committed one (docs/datasheet): every number equal, else
# make fails; the unmet list is computed from the run and printed last, whatever pytest said.
# make fails when pytest or the sheet does, or (from the first release on) when the list holds a
# binding miss.
CI_RUN := $(BUILD)/ci
SHEET := docs/datasheet
test: setup
	rm -rf $(CI_RUN)
	status=0; $(VENV)/bin/python -m pytest -q --junitxml=$(CI_RUN)/junit.xml || status=$$?; \
	cat $(CI_RUN)/*.txt; \
	$(VENV)/bin/udamp sheet --from $(CI_RUN) --out $(CI_RUN)/datasheet --against $(SHEET) || status=1; \
	$(VENV)/bin/udamp unmet --run $(CI_RUN) || status=1; \
	exit $$status

# The long-channel table the hand analysis reads (char/sg13_lv_mos.csv, committed): every number
# comes from benches/mos_char.cir over the L grid, 2 ngspice runs at a time (after `make setup`).
char:
	$(VENV)/bin/python -m udamp.char --workers 2

include signoff/layout.mk
include signoff/pex.mk
include signoff/tile.mk
include signoff/lef.mk

# POINTS=all: the 45 points of the lab 3 suite (5 corners, 3 temperatures, 3 supplies)
POINTS ?= ci
signoff:
	$(UDAMP) signoff --points $(POINTS)

# The behavioural model (cells/udamp_ota.va): compiled by OpenVAF, its parameters extracted from the
# cell at the spec's model points, the same benches run on both (build/model: the .osdi, one
# netlist per point, model.json)
model:
	$(UDAMP) model --out $(BUILD)/model

unmet:
	$(UDAMP) unmet --run $(CI_RUN)

# README.md's figure blocks (between <!-- figures: NAME --> and <!-- /figures -->) rewritten from
# the reports of a CI run; tests/test_zz_readme.py fails while the committed README differs.
#   make readme [CI_RUN=folder]
readme:
	$(VENV)/bin/python -m udamp.readme --run $(CI_RUN)

# The datasheet (docs/datasheet: udamp_ota.md, the CACE export udamp_ota.yaml, the PNGs) rewritten
# from the run of the last `make test`; `make test` fails while the committed one differs.
#   make sheet [CI_RUN=folder]
sheet:
	$(UDAMP) sheet --from $(CI_RUN) --out $(SHEET)

# Refused while the unmet list of the last `make test` holds anything but out-of-reach rows.
release:
	$(UDAMP) release "$(VERSION)" --run $(CI_RUN)

clean:
	rm -rf build runs
