# karsum build and test

PYTHON ?= python3
KARSUM = $(PYTHON) -m karsum
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN = designs/sd4_digit.yaml
ANNOTATION = designs/sd4_digit.annotation.yaml
CELLS = carry_detector summing_amp summing_array sd4_digit
DRAWN = carry_detector summing_amp summing_array

SIZED = $(CELLS:%=build/sized/%.json)
SCHEMATICS = $(CELLS:%=build/xschem/%.sch)
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(DRAWN:%=build/gds/%.gds) build/gds/sd4_digit.gds
NETWORK = build/benches/summing_amp_network.spice
KARSUM_SOURCES = $(wildcard karsum/*.py) $(wildcard data/*.csv)

.PHONY: all sized netlist layout views annotation test pytest checks signoff pending data clean
.SECONDARY:

all: sized netlist layout build/lef/sd4_digit.lef

sized: $(SIZED) $(NETWORK)
netlist: $(NETLISTS)
layout: $(LAYOUTS)

# sizing, schematics, symbols and reports of every cell from the description, and the bench's capacitor network
SIZING_OUTPUTS = $(SIZED) $(SCHEMATICS) $(CELLS:%=build/xschem/%.sym) $(CELLS:%=build/reports/%_sizing.md) $(NETWORK)
$(SIZING_OUTPUTS) &: $(DESIGN) $(ANNOTATION) $(KARSUM_SOURCES)
	$(KARSUM) size $(DESIGN) --out build

# netlist written by xschem, which needs its own folder under HOME; the digit's symbols of its cells
# are found beside its schematic, and their subcircuits are written into its netlist
build/netlist/sd4_digit.spice: $(SCHEMATICS)
build/netlist/%.spice: build/xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; \
		append XSCHEM_LIBRARY_PATH :$(abspath $(dir $<))' -o $(dir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# device cells from the kit's generators, then each cell's own placement and wiring
build/gds/%.gds: build/sized/%.json layout/devices.tcl layout/placement.py karsum/arrays.py layout/%.py
	@mkdir -p build/layout/$*/devices build/gds
	KARSUM_SIZED=$< KARSUM_DEVICES=build/layout/$*/devices \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl </dev/null
	$(PYTHON) layout/$*.py $< build/layout/$*/devices $@

# the digit, placed from its three cells and wired in its own top cell
build/gds/sd4_digit.gds: build/sized/sd4_digit.json $(DRAWN:%=build/gds/%.gds) layout/sd4_digit.py layout/placement.py \
		karsum/layout_check.py
	$(PYTHON) layout/sd4_digit.py $< build/gds $@ --report build/reports/sd4_digit_floorplan.md

# abstract of the digit, with the ports in the order of its netlist
build/lef/%.lef: build/gds/%.gds build/netlist/%.spice layout/lef.tcl
	@mkdir -p build/lef
	KARSUM_GDS=$< KARSUM_CELL=$* KARSUM_LEF=$@ \
		KARSUM_PORTS="$$(sed -n 's/^\.subckt $* //p' build/netlist/$*.spice)" \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null

# floorplan image of the digit's guide, kept out of all so that CI never rewrites it
doc/images/sd4_digit_floorplan.png: build/gds/sd4_digit.gds layout/floorplan_image.py
	$(PYTHON) layout/floorplan_image.py $< $@ --width 1200

# committed views, compared with fresh ones by signoff's rebuilt check
views: sized build/gds/sd4_digit.gds build/lef/sd4_digit.lef
	cp $(CELLS:%=build/xschem/%.sym) views/
	cp $(CELLS:%=build/reports/%_sizing.md) build/reports/sd4_digit_floorplan.md doc/reports/
	@mkdir -p lef
	cp build/lef/sd4_digit.lef lef/

# extracted capacitor array, which the gain test reads, from signoff's own extraction
build/extracted/summing_array.spice: build/gds/summing_array.gds build/netlist/summing_array.spice
	signoff extract signoff/sd4_digit.toml summing_array
	@test -s $@ || { echo "signoff extract wrote no netlist for summing_array"; exit 1; }

# extracted amplifier, which the loop model's comparison reads
build/extracted/summing_amp.spice: build/gds/summing_amp.gds build/netlist/summing_amp.spice
	signoff extract signoff/sd4_digit.toml summing_amp
	@test -s $@ || { echo "signoff extract wrote no netlist for summing_amp"; exit 1; }

# extracted digit, which the annotation's check reads
build/extracted/sd4_digit.spice: build/gds/sd4_digit.gds build/netlist/sd4_digit.spice
	signoff extract signoff/sd4_digit.toml sd4_digit
	@test -s $@ || { echo "signoff extract wrote no netlist for sd4_digit"; exit 1; }

# wiring of the floating gates from the extracted digit, which the sizing reads; CI never runs it, and its output is committed
annotation: build/extracted/sd4_digit.spice
	$(KARSUM) annotate $< --out $(ANNOTATION)

pytest: all build/extracted/summing_array.spice build/extracted/summing_amp.spice build/extracted/sd4_digit.spice
	$(PYTHON) -m pytest -q tests

# the project's own layout checks of the guard ring, the floating-gate shield and the arrays
checks: layout
	$(PYTHON) -m karsum.layout_check guard-ring build/gds/summing_amp.gds --inputs fg_plus fg_minus
	$(PYTHON) -m karsum.layout_check shield build/gds/summing_amp.gds --floating fg_plus fg_minus
	$(PYTHON) -m karsum.layout_check shield build/gds/carry_detector.gds --floating fg_a fg_b
	$(PYTHON) -m karsum.layout_check shield build/gds/summing_array.gds --floating fg_plus fg_minus
	$(PYTHON) -m karsum.layout_check shield build/gds/sd4_digit.gds --floating fg_plus fg_minus
	$(PYTHON) -m karsum.layout_check common-centroid build/gds/summing_array.gds
	$(PYTHON) -m karsum.layout_check common-centroid build/gds/carry_detector.gds
	$(PYTHON) -m karsum.layout_check dummies build/gds/summing_array.gds
	$(PYTHON) -m karsum.layout_check dummies build/gds/carry_detector.gds

# the verdict is judged after the open items are printed
signoff: all
	@signoff run signoff/sd4_digit.toml | tee build/signoff.log; \
	echo; $(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make test: signoff did not pass"; exit 1; }

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

test: pytest checks signoff

data:
	$(PYTHON) -m karsum.characterise --out data/sky130_detector_devices.csv
	$(PYTHON) -m karsum.gmid_sweep --out data

clean:
	rm -rf build
