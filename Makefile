# Celdra build and test

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PYTHON_EXE
export PDK = ihp-sg13g2

BUILD = build/opamp1
NETLIST = designs/opamp1/opamp1.spice
CONFIG = signoff/opamp1.toml
CROSSINGS = signoff/opamp1_crossings.toml
TOOL = bin/celdra celdra/netlist.tcl $(wildcard celdra/*.tcl)
TABLES = build/tables
SIZED = build/size
JOBS ?= $(shell nproc)

# Kit check
goals := $(or $(MAKECMDGOALS),all)
ifneq ($(filter-out clean,$(goals)),)
  ifeq ($(strip $(PDK_ROOT)),)
    $(error PDK_ROOT is not set. Export PDK_ROOT as the folder that holds ihp-sg13g2)
  endif
  ifeq ($(wildcard $(MAGICRC)),)
    $(error No Magic setup for ihp-sg13g2 under PDK_ROOT ($(MAGICRC)))
  endif
endif

.DELETE_ON_ERROR:
.PHONY: all size adopt-size netlist compare layout antenna tables mismatch plots unit signoff crossings scratch figures test clean

all: size netlist layout figures

# Sizing from the design intent into build/size; signoff holds the committed netlist to it
size: $(SIZED)/opamp1.spice

$(SIZED)/opamp1.spice: designs/opamp1/intent.tcl signoff/opamp1.limits.toml signoff/pending $(TOOL) $(TABLES)/sweep.stamp $(TABLES)/pelgrom.txt
	bin/celdra size opamp1 -out $(SIZED)

# Copy a new sizing over the committed netlist and predictions
adopt-size: size
	cp $(SIZED)/opamp1.spice $(SIZED)/predicted.tsv designs/opamp1/

# Netlist check
netlist: $(BUILD)/devices.txt

$(BUILD)/devices.txt: $(NETLIST) $(TOOL)
	mkdir -p $(BUILD)
	bin/celdra devices $(NETLIST) opamp1 > $@

# Predictions against ngspice at every corner
compare: netlist
	bin/celdra compare opamp1 -jobs $(JOBS)

# Layout
layout: $(BUILD)/opamp1.gds

$(BUILD)/opamp1.gds: layout/opamp1.tcl layout/extblock.py $(NETLIST) celdra/netlist.tcl
	mkdir -p $(BUILD)
# Remove the old Magic output first, so that a Magic run that writes nothing cannot pass on a stale file.
	rm -f $(BUILD)/opamp1_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/opamp1.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py $(BUILD)/opamp1_magic.gds $@

# Antenna check with the kit's deck, which signoff does not run
antenna: $(BUILD)/opamp1.gds
	$(PYTHON_EXE) layout/antenna.py $(BUILD)/opamp1.gds opamp1 $(BUILD)/antenna

# gm/ID tables at every transistor corner
tables: $(TABLES)/sweep.stamp

$(TABLES)/sweep.stamp: $(TOOL) signoff/opamp1.limits.toml
	bin/celdra sweep -jobs $(JOBS)
	touch $@

# Pelgrom coefficients
mismatch: $(TABLES)/pelgrom.txt

$(TABLES)/pelgrom.txt: $(TOOL)
	bin/celdra mismatch -jobs $(JOBS)

# gm/ID plots
plots: tables
	bin/celdra plot

# Unit tests, some of which read the tables
unit: tables mismatch
	tclsh tests/all.tcl

# Sign-off
signoff: size layout netlist
	signoff run $(CONFIG)

# Schematic figures at tt
figures: netlist doc/figures/cm_transfer_tt.png
	signoff sim $(CONFIG) op --schematic --corner tt
	signoff sim $(CONFIG) ac --schematic --corner tt

# Common-mode transfer of the schematic at tt, both sweep directions
doc/figures/cm_transfer_tt.png: doc/figures/cm_transfer.tcl benches/cmtransfer.sp $(NETLIST) $(TOOL) signoff/opamp1.limits.toml
	tclsh doc/figures/cm_transfer.tcl $@

# Every bench at the crossings, outside CI
# signoff exits 1 when a row is missed, which the report then lists, so only a report that
# cannot be written fails this target.
crossings: size layout netlist
	signoff run $(CROSSINGS) || test $$? -eq 1
	bin/celdra crossings build/signoff/opamp1_crossings $(CROSSINGS) reports/opamp1_crossings.md

# Scratch runs on planted copies, outside CI
scratch: layout netlist
	tests/scratch/run.sh

# Every test, sign-off last
test: unit plots size netlist compare layout antenna
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
