# Layout of $(CELL) and its DRC / LVS sign-off. Included by the Makefile (PDK_ROOT, KIT, PYTHON_EXE,
# CELL, BUILD, FAULT, GDS; PDK and OMP_NUM_THREADS exported).
#   make gds   -> $(GDS) from layout/$(CELL).py, drawn from $(FLOORPLAN) (FAULT=none|cc_open|short|
#                 pair_spacing|pair_aabb|pair_no_dummy|pair_ring_open), and
#                 $(GDS_FACTS): what signoff/gds_facts.py reads back from it (top cells, boundary,
#                 pin shapes and labels), judged by udamp.layout_flow
#   make drc   -> $(BUILD)/drc: the kit's full deck minus density, judged by udamp.layout_checks
#   make lvs   -> $(BUILD)/lvs/$(CELL).cdl and $(BUILD)/lvs/run, judged by udamp.layout_checks
#   make geometry -> $(GEOMETRY_FACTS): the channels and tap rings signoff/cell_geometry.py reads
#                 back from $(GDS), judged by udamp.layout_geometry (pair order, dummies, ring,
#                 centroids)
# The kit's tools are not judges: run_drc.py exits 1 on any violation and run_lvs.py exits 0 on a
# mismatch, so their exit codes are only logged; the checker reads the report and sets the result.
# drc, lvs and geometry rebuild the GDS when it is missing or stale (generator, netlist or FAULT
# changed), so `make BUILD=build/faults/short FAULT=short lvs` works on its own.

LAYOUT_PY := layout/$(CELL).py
# the description the generator draws: the cell's devices placed by the tile compiler's placer
FLOORPLAN := $(BUILD)/$(CELL)_floorplan.json
# klayout -zz makes ~/.klayout (macros, drc, lvs, python, ...) on every start, or the folder
# KLAYOUT_HOME names: both point into a folder of the build (a tile's own, signoff/tile.mk), so a
# run writes nothing into the user's HOME (CI runs with an empty one)
TOOL_HOME = $(abspath $(BUILD))/home
KLAYOUT ?= HOME=$(TOOL_HOME) KLAYOUT_HOME=$(TOOL_HOME)/.klayout klayout
# udamp's checks and the floorplan run in the venv `make setup` builds (its PyYAML reads the kit's
# figures), else in the python3 on PATH (a developer install)
CHECK_PYTHON ?= $(if $(wildcard $(CURDIR)/.venv/bin/python),$(CURDIR)/.venv/bin/python,python3)
CHECK := PYTHONPATH=$(CURDIR)/src $(CHECK_PYTHON) -m udamp.layout_checks
KLAYOUT_TECH := $(KIT)/libs.tech/klayout
DRC_DIR := $(BUILD)/drc
LVS_DIR := $(BUILD)/lvs
LVS_CDL := $(LVS_DIR)/$(CELL).cdl
GDS_FACTS := $(GDS:.gds=_facts.json)
GEOMETRY_FACTS := $(BUILD)/$(CELL)_geometry.json
# holds the fault the GDS was drawn with; rewritten only when FAULT changes
FAULT_STAMP := $(BUILD)/layout_fault.txt

# The stamp is written before the GDS (and only when it changes) so the GDS stays the newer file.
define update_stamp
	@mkdir -p $(dir $(FAULT_STAMP)) $(dir $(GDS))
	@echo '$(FAULT)' | cmp -s - $(FAULT_STAMP) || echo '$(FAULT)' > $(FAULT_STAMP)
endef

# The kit's PCell library writes fixed-name files into the temp folder as KLayout loads it: two
# draws starting together lose a PCell, so each build folder has its own (as each tile has).
LAYOUT_TMP := $(abspath $(BUILD))/tmp
define draw_gds
	$(update_stamp)
	mkdir -p $(LAYOUT_TMP) && TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz \
	  -r $(LAYOUT_PY) -rd description=$(FLOORPLAN) -rd out=$(GDS) -rd fault=$(FAULT)
endef

# Layer names come from the kit's layer properties, not from the generator's table.
define write_gds_facts
	rm -f $(GDS_FACTS)
	$(PYTHON_EXE) signoff/gds_facts.py $(GDS) $(KLAYOUT_TECH)/tech/sg13g2.lyp $(GDS_FACTS)
endef

.PHONY: gds drc lvs geometry layout_fault_stamp

$(FLOORPLAN): cells/$(CELL).spice src/udamp/floorplan.py src/udamp/tile/place.py src/udamp/layout_checks.py
	@mkdir -p $(dir $@)
	PYTHONPATH=$(CURDIR)/src $(CHECK_PYTHON) -m udamp.floorplan cells/$(CELL).spice $@

gds: $(FLOORPLAN)
	$(draw_gds)
	$(write_gds_facts)

$(GDS_FACTS): $(GDS) signoff/gds_facts.py signoff/gds_io.py
	$(write_gds_facts)

$(GDS): $(LAYOUT_PY) layout/canvas.py layout/tile_pair.py $(FLOORPLAN) $(FAULT_STAMP)
	$(draw_gds)

$(FAULT_STAMP): layout_fault_stamp
	$(update_stamp)

drc: $(GDS)
	rm -rf $(DRC_DIR) && mkdir -p $(DRC_DIR)
	$(PYTHON_EXE) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$(GDS) --topcell=$(CELL) \
	  --run_dir=$(DRC_DIR) --no_density > $(DRC_DIR)/run_drc.out 2>&1 \
	  || echo "run_drc.py exit $$? (expected on violations; the report decides)"
	$(CHECK) drc $(DRC_DIR)

lvs: $(GDS)
	rm -rf $(LVS_DIR)/run && mkdir -p $(LVS_DIR)
	$(CHECK) cdl cells/$(CELL).spice $(LVS_CDL)
	$(PYTHON_EXE) $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout=$(GDS) --netlist=$(LVS_CDL) \
	  --topcell=$(CELL) --run_dir=$(LVS_DIR)/run --run_mode=deep > $(LVS_DIR)/run_lvs.out 2>&1 \
	  || echo "run_lvs.py exit $$? (the log decides)"
	$(CHECK) lvs $(LVS_DIR)/run

geometry: $(GDS)
	rm -f $(GEOMETRY_FACTS)
	$(PYTHON_EXE) signoff/cell_geometry.py $(GDS) $(CELL) $(GEOMETRY_FACTS)

# The layout view in the README: `make layout-png` after a layout change.
layout-png: $(GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$(GDS) \
	  -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd out=docs/$(CELL)_layout.png
