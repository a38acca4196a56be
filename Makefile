PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORES ?= 2

SOURCES := $(shell find cistermcells -name '*.py')

.PHONY: views test check signoff parasitics pictures commit-views doc crossings term-schematic clean

# set-up
$(PY): requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

# every GDS, SPICE and LEF view from source
views: build/views.stamp

build/views.stamp: $(PY) $(SOURCES)
	$(PY) -m cistermcells.build --out build
	touch $@

# unit tests, and the ring and antenna checks of the built cells
test: check
	$(PY) -m pytest -q

check: views
	$(PY) -m cistermcells.checks.rings build/gds/*.gds
	$(PY) -m cistermcells.checks.antenna --run-dir build/antenna build/gds/*.gds

signoff: views
	signoff run signoff/goc_term.toml

# wiring capacitance of each capacitor array's plates, read from signoff's extracted netlist
# (run after make signoff); fails when a netlist or a plate is missing
parasitics: $(PY)
	mkdir -p build/parasitics
	$(PY) -c "from cistermcells.build import CELLS; [print(c.name, ','.join(c.x_plates)) for c in CELLS if c.name.startswith('cap_array_')]" > build/parasitics/arrays.txt
	test -s build/parasitics/arrays.txt
	while read -r cell x; do \
		$(PY) -m cistermcells.checks.array_parasitics build/signoff/goc_term/netlists/$$cell.spice \
			--cell $$cell --x "$$x" --out build/parasitics/$$cell.txt || exit 1; \
	done < build/parasitics/arrays.txt

# pictures of the termination layouts and the amplifier for doc/goc_term.rst, rendered from the built GDS
PICTURES := goc_term conv_term pg_amp

pictures: views
	$(PY) -m cistermcells.pictures $(foreach cell,$(PICTURES),build/gds/$(cell).gds) --out doc/pictures

# refresh the committed small views after a change to a cell
commit-views: views
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

# generated tables of the termination's design note
# termination_model.rst reads the extracted netlists, so signoff (or signoff run ... --only lvs,pex) runs first
doc: $(PY)
	$(PY) -m cistermcells.design.report --pieces build/signoff/goc_term/netlists --extracted build/signoff/goc_term/netlists/goc_term.spice --run-dir build/pieces --label "commit $$(git rev-parse --short HEAD), make doc after signoff run signoff/goc_term.toml" --out doc/generated/termination_model.rst
	$(PY) -m cistermcells.design.term_report cells --out doc/generated/goc_term_cells.rst
	$(PY) -m cistermcells.design.behavioural build/behavioural --out doc/generated/behavioural.rst

# generated tables of pg_amp: gain budget and headroom from ngspice runs at the corners, device table
.PHONY: doc-amp
doc-amp: $(PY)
	$(PY) -m cistermcells.design.amp_budget --run-dir build/amp_budget --out doc/generated
	$(PY) -m cistermcells.design.amp_devices --out doc/generated/pg_amp_devices.rst

# pg_amp's benches at every corner crossing and their table in doc/generated; runs outside CI and
# takes some minutes, and a miss still writes the table but fails the target
CROSSING_BENCHES := amp_gain amp_settle amp_xcurrent amp_loop amp_startup

crossings: views
	-signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner tt,ss_cold,ff_hot --at temp=-40,27,125 \
		--at vdd=1.14,1.26 --samples 0 -j $(CORES) --out build/crossings/locked
	-signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner ff_hbt_wcs,ss_bcs,ff_wcs,sf,fs \
		--at temp=-40,125 --at vdd=1.14,1.26 --samples 0 -j $(CORES) --out build/crossings/added
	$(PY) -m cistermcells.design.crossings build/crossings/locked build/crossings/added \
		--config signoff/crossings.toml --out doc/generated/pg_amp_crossings.rst \
		--label "commit $$(git rev-parse --short HEAD)"

# The termination rows on the schematic, which signoff holds to a cell only once it has a layout: each
# termination bench at the three corners, term_offset over the 40 mismatch samples, the charge bench, and
# term_response with the C2 fault patched into a copy of the sources, and amp_gain at tt on the extracted
# pg_amp for the second calculations; then the tables of doc/goc_term.rst.
# Runs outside CI and takes about 25 minutes on eight cores. signoff sim exits non-zero when a row misses,
# so the runs go on past it; a run that gave no figure leaves the tables unwritten and fails the target.
TERM_BENCHES := term_response term_offset term_offset_ratio
TERM := build/term

term-schematic: views
	rm -rf $(TERM) && mkdir -p $(TERM)
	-signoff sim signoff/goc_term.toml $(TERM_BENCHES) --schematic --corner tt,ss_cold,ff_hot --samples 0 \
		-j $(CORES) --out $(TERM)/corners
	-signoff sim signoff/goc_term.toml term_offset --schematic --samples 40 -j $(CORES) --out $(TERM)/samples
	-signoff sim signoff/goc_term.toml term_charge --schematic --corner tt,ss_cold,ff_hot --samples 0 \
		-j $(CORES) --out $(TERM)/charge
	mkdir -p $(TERM)/copy
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(TERM)/copy
	cd $(TERM)/copy && patch -p1 --forward --batch -i tests/faults/integrating_cap_short.patch
	cd $(TERM)/copy && $(abspath $(PY)) -m cistermcells.build --out build > /dev/null
	-cd $(TERM)/copy && signoff sim signoff/goc_term.toml term_response --schematic --corner tt,ss_cold,ff_hot \
		--samples 0 -j $(CORES) --out $(abspath $(TERM))/fault
	$(PY) -m cistermcells.design.term_report figures --corners $(TERM)/corners/spec --samples $(TERM)/samples/spec \
		--charge $(TERM)/charge/spec --fault $(TERM)/fault/spec --label "commit $$(git rev-parse --short HEAD)" \
		--out doc/generated/goc_term_figures.rst
	-signoff sim signoff/goc_term.toml amp_gain --corner tt --samples 0 --out $(TERM)/amp
	$(PY) -m cistermcells.design.term_checks --spec $(TERM)/corners/spec --amp $(TERM)/amp/spec \
		--label "commit $$(git rev-parse --short HEAD)" --out doc/generated/goc_term_checks.rst

clean:
	rm -rf build
