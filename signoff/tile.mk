# A matched tile (udamp tile pair|cap) and its sign-off. Included by the Makefile (PDK_ROOT, KIT,
# PYTHON_EXE; PDK and OMP_NUM_THREADS exported). udamp writes the description and the netlist,
# then runs, with TILE=name TILE_KIND=pair|cap TILE_DIR=folder [FAULT=name]:
#   make tile-gds   -> $(TILE_DIR)/$(TILE).gds, drawn by layout/tile_$(TILE_KIND).py from the description
#   make tile-drc   -> $(TILE_DIR)/drc: the kit's full deck minus density
#   make tile-lvs   -> $(TILE_DIR)/lvs: the kit's LVS against the netlister's SPICE
#   make tile-check -> $(TILE_DIR)/geometry.json: facts read back from the GDS
#   make tile-pex   -> $(TILE_DIR)/pex/$(TILE)_c.spice: Magic, C only, flat (signoff/extract_c.tcl)
# tile-gds always redraws; the other targets redraw only a GDS that is missing or older than the
# description, the generator or the fault it was drawn with, so they can run side by side on one
# GDS. As for the op-amp, the tools' exit codes are only logged: udamp.tile.flow reads the reports
# and decides.

TILE ?= tile
TILE_KIND ?= pair
TILE_DIR ?= build/tiles/$(TILE)
TILE_GDS := $(TILE_DIR)/$(TILE).gds
TILE_DESC := $(TILE_DIR)/$(TILE).json
TILE_SPICE := $(TILE_DIR)/$(TILE).spice
TILE_STAMP := $(TILE_DIR)/fault.txt
# Every tool of a tile runs with a temp folder and a HOME of the tile's own. The kit's PCell library
# writes fixed-name files into the temp folder as KLayout loads it: two runs starting together
# collide ("PCell SG13_dev.cmim not found"). klayout -zz writes its settings into ~/.klayout, and
# KLayout's Python module (run_drc.py, run_lvs.py, tile_geometry.py) reads plugins from there.
TILE_TMP := $(abspath $(TILE_DIR))/tmp
TILE_HOME := $(abspath $(TILE_DIR))/home
TILE_ENV := mkdir -p $(TILE_TMP) $(TILE_HOME) && TMPDIR=$(TILE_TMP) HOME=$(TILE_HOME) \
  KLAYOUT_HOME=$(TILE_HOME)/.klayout
# $(KLAYOUT) (signoff/layout.mk) names its own HOME: the tile's, for the tile's targets and the GDS
# they draw
tile-gds tile-drc tile-lvs tile-check tile-pex tile-png: TOOL_HOME = $(TILE_HOME)

define draw_tile
	@echo '$(FAULT)' | cmp -s - $(TILE_STAMP) || echo '$(FAULT)' > $(TILE_STAMP)
	rm -f $(TILE_GDS)
	$(TILE_ENV) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/tile_$(TILE_KIND).py \
	  -rd description=$(TILE_DESC) -rd out=$(TILE_GDS) -rd fault=$(FAULT)
endef

.PHONY: tile-gds tile-drc tile-lvs tile-check tile-pex tile-png tile_fault_stamp

tile-gds:
	$(draw_tile)

$(TILE_GDS): $(TILE_DESC) layout/tile_$(TILE_KIND).py layout/canvas.py $(TILE_STAMP)
	$(draw_tile)

# rewritten only when FAULT changes, so the GDS stays newer than it
$(TILE_STAMP): tile_fault_stamp
	@echo '$(FAULT)' | cmp -s - $@ || echo '$(FAULT)' > $@

tile-drc: $(TILE_GDS)
	rm -rf $(TILE_DIR)/drc && mkdir -p $(TILE_DIR)/drc
	$(TILE_ENV) $(PYTHON_EXE) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$(TILE_GDS) --topcell=$(TILE) \
	  --run_dir=$(TILE_DIR)/drc --no_density > $(TILE_DIR)/drc/run_drc.out 2>&1 \
	  || echo "run_drc.py exit $$? (expected on violations; the report decides)"

tile-lvs: $(TILE_GDS)
	rm -rf $(TILE_DIR)/lvs && mkdir -p $(TILE_DIR)/lvs
	$(CHECK) cdl $(TILE_SPICE) $(TILE_DIR)/lvs/$(TILE).cdl
	$(TILE_ENV) $(PYTHON_EXE) $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout=$(TILE_GDS) \
	  --netlist=$(TILE_DIR)/lvs/$(TILE).cdl --topcell=$(TILE) --run_dir=$(TILE_DIR)/lvs/run \
	  --run_mode=deep > $(TILE_DIR)/lvs/run_lvs.out 2>&1 || echo "run_lvs.py exit $$? (the log decides)"

tile-check: $(TILE_GDS)
	rm -f $(TILE_DIR)/geometry.json
	$(TILE_ENV) $(PYTHON_EXE) signoff/tile_geometry.py $(TILE_GDS) $(TILE) $(TILE_DIR)/geometry.json

# Magic through udamp.tile.parasitics, which checks the netlist it wrote (Magic can exit 0 after
# an error) and keeps its log beside it
tile-pex: $(TILE_GDS)
	rm -rf $(TILE_DIR)/pex
	$(TILE_ENV) PYTHONPATH=$(CURDIR)/src $(CHECK_PYTHON) -m udamp.tile.parasitics extract $(TILE_GDS) $(TILE) \
	  $(TILE_DIR)/pex/$(TILE)_c.spice || echo "extraction gave no netlist (the step reports it)"

# The tile views in the README: make tile-png TILE=... TILE_KIND=... PNG=docs/NAME.png
PNG ?= $(TILE_DIR)/$(TILE).png
PNG_SIZE ?= -rd width=1000 -rd height=420
tile-png: $(TILE_GDS)
	$(TILE_ENV) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$(TILE_GDS) \
	  -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd out=$(PNG) $(PNG_SIZE)
