# udamp-labs flow. Tool runs live here; Python (udamp) judges their reports.
# Variables can be overridden per run, so fault runs use their own folders:
#   make BUILD=build/faults/cc_open FAULT=cc_open lvs
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
CELL := udamp_ota
BUILD ?= build
FAULT ?= none
GDS ?= $(BUILD)/$(CELL).gds

.PHONY: all gds drc lvs pex signoff test clean
all: signoff

include signoff/layout.mk
include signoff/pex.mk

signoff:
	udamp signoff

clean:
	rm -rf build runs
