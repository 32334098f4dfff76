# AMPCAL build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core cap_bank bias detector sample_hold comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/ampcal.toml

.PHONY: all netlist logic test calibrate signoff layout-bank layout-bank-png clean

all: netlist logic

# Netlist the leaf schematics
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(@D) -N $(@F) $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# Compile the calibration logic for d_cosim
logic: build/logic/cal_search.vvp

build/logic/cal_search.vvp: logic/cal_search.sv logic/cal_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s cal_search_cosim $^

# Draw the bank in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout-bank: build/layout/cap_bank.gds

build/layout/cap_bank.gds: layout/cap_bank.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cap_bank.tcl > build/layout/cap_bank.log 2>&1
	@grep -q '^wrote ' build/layout/cap_bank.log || { echo "magic did not write cap_bank.gds, see build/layout/cap_bank.log"; exit 1; }
	@grep 'cap_bank drc' build/layout/cap_bank.log

# Picture of the drawn bank for the documents
layout-bank-png: build/layout/cap_bank.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py \
	    -rd source=build/layout/cap_bank.gds -rd target=doc/cap_bank.png -rd width=700 -rd height=700

test:
	python3 -m pytest -q tests

# Whole-circuit calibration at typical
calibrate: all
	signoff sim $(CONFIG) calibration --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
