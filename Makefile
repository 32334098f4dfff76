# AMPCAL build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := lna_core cap_bank bias detector sample_hold comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := lna_core bias cap_bank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
CONFIG := signoff/ampcal.toml
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: all netlist layout merged pictures logic verilated model test calibrate rulecheck signoff clean

all: netlist layout merged logic verilated model

# Netlist the leaf schematics
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(@D) -N $(@F) $*.sch > $(CURDIR)/build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# Draw the core cells
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout of $* was not written, see build/layout/$*.log"; exit 1; }

# Extract the core cells, then merge their parallel fingers for simulation
merged: $(MERGED)

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice
	signoff extract signoff/core.toml $* --out build/signoff/extract_$* --to build/extracted > build/layout/$*.extract.log 2>&1 \
	    || { cat build/layout/$*.extract.log; exit 1; }

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	python3 scripts/merge_fingers.py $< $@

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

# Write the layout pictures
pictures: $(LAYOUTS)
	for cell in $(DRAWN); do \
	    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/layout_$$cell.png -r layout/snapshot.py || exit 1; \
	done

# Compile the calibration logic for d_cosim
logic: build/logic/cal_search.vvp

build/logic/cal_search.vvp: logic/cal_search.sv logic/cal_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s cal_search_cosim $^

# Compile the calibration logic with Verilator for d_cosim; vlnggen names the library after the last .v file
verilated: build/logic/cal_search_cosim.so

build/logic/cal_search_cosim.so: logic/cal_search.sv logic/cal_search_cosim.sv
	@mkdir -p build/logic/verilator
	cp logic/cal_search.sv build/logic/verilator/cal_search.sv
	cp logic/cal_search_cosim.sv build/logic/verilator/cal_search_cosim.v
	cd build/logic/verilator && rm -rf cal_search_cosim_obj_dir \
	    && ngspice -b $(VLNGGEN) +systemverilogext+v cal_search.sv cal_search_cosim.v > vlnggen.log 2>&1
	@test -s build/logic/verilator/cal_search_cosim.so || { cat build/logic/verilator/vlnggen.log; exit 1; }
	cp build/logic/verilator/cal_search_cosim.so $@

# Compile the Verilog-A model of the LNA and detector
model: build/model/ampcal.osdi

build/model/ampcal.osdi: model/ampcal.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

test:
	python3 -m pytest -q tests

# Latch-up and wide-line spacing on the drawn cells
rulecheck: $(LAYOUTS)
	python3 scripts/rule_check.py $(LAYOUTS)

# Whole-circuit calibration at typical
calibrate: all
	signoff sim $(CONFIG) calibration --corner tt

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/core.toml

clean:
	rm -rf build

# Route the calibration search with the kit's stock OpenROAD flow and draw the routed block
.PHONY: flow
flow:
	python3 scripts/flow.py --picture doc/flow_cal_search.png
