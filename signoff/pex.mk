# Parasitic extraction (Magic, R and C, flat) of $(GDS) into a netlist the benches simulate in
# place of cells/$(CELL).spice. Included by the Makefile (PDK_ROOT, KIT, CELL, BUILD, GDS).
#   make pex   ->  $(BUILD)/pex/$(CELL)_pex.spice   (Magic's raw netlist and log beside it), and
#                  the GDS facts, whose boundary area the extraction's total C is held to
# Magic can end with exit 0 after an error, so its exit code proves nothing: udamp.pex wrap
# refuses a missing raw netlist, one without devices, or one lacking a port (exit 2).

PEX_DIR := $(BUILD)/pex
PEX_RAW := $(PEX_DIR)/$(CELL)_raw.spice
PEX_NETLIST := $(PEX_DIR)/$(CELL)_pex.spice
PEX_PYTHON ?= python3
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

pex: $(PEX_NETLIST) $(GDS_FACTS)

$(PEX_NETLIST): $(GDS) signoff/extract.tcl src/udamp/pex.py cells/$(CELL).spice
	rm -f $(PEX_RAW) $@
	mkdir -p $(PEX_DIR)
	PEX_GDS=$(abspath $(GDS)) PEX_TOP=$(CELL) PEX_OUT=$(abspath $(PEX_RAW)) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) signoff/extract.tcl \
	  </dev/null >$(PEX_DIR)/magic.log 2>&1 || { tail -20 $(PEX_DIR)/magic.log; exit 1; }
	PYTHONPATH=$(CURDIR)/src $(PEX_PYTHON) -m udamp.pex wrap $(PEX_RAW) $@
