# The LEF view of $(CELL), written from its GDS and read back. Included by the Makefile (after
# signoff/layout.mk: GDS, GDS_FACTS, KLAYOUT_TECH, CHECK_PYTHON).
#   make lef       -> $(LEF): signoff/lef_write.py from $(GDS) and the spec's pins ($(LEF_PINS),
#                     written by udamp), refused when a port's label is not on a pin shape; and
#                     $(LEF_FACTS): KLayout's read-back of it (signoff/lef_facts.py)
#   make lef-check -> the read-back held against $(GDS_FACTS) by udamp.views.lef (the judge exits 1
#                     on a problem, 2 when there is nothing to judge; make fails on either)
#   make LEF=FILE LEF_FACTS=OUT lef-facts -> the read-back of any LEF (udamp.views.lef.check)
# cells/$(CELL).lef is the committed view: the file `make lef` writes, copied.

LEF ?= $(BUILD)/$(CELL).lef
LEF_FACTS ?= $(LEF:.lef=_lef_facts.json)
LEF_PINS := $(BUILD)/$(CELL)_pins.json
LEF_LYP := $(KLAYOUT_TECH)/tech/sg13g2.lyp
LEF_JUDGE := PYTHONPATH=$(CURDIR)/src $(CHECK_PYTHON) -m udamp.views.lef

define read_lef
	rm -f $(LEF_FACTS)
	$(PYTHON_EXE) signoff/lef_facts.py $(LEF) $(LEF_LYP) $(LEF_FACTS)
endef

.PHONY: lef-facts lef-check

lef: $(GDS)
	$(LEF_JUDGE) pins $(LEF_PINS)
	rm -f $(LEF) $(LEF_FACTS)
	$(PYTHON_EXE) signoff/lef_write.py $(GDS) $(LEF_LYP) $(LEF_PINS) $(LEF)
	$(read_lef)

lef-facts:
	$(read_lef)

lef-check: lef $(GDS_FACTS)
	$(LEF_JUDGE) judge $(LEF_FACTS) $(GDS_FACTS)
