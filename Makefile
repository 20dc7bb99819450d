# the whole flow from a fresh clone: make netlists, make layout, make tests, make signoff

PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/harvester.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = rectifier reference divider detector clamp
NETLISTS = $(CELLS:%=build/xschem/%.spice)
BENCHES = rf leak pg clamp iq stab startup trim model
MODEL = build/model/rectifier_model.osdi
DRAWN = rectifier clamp
LAYOUTS = $(DRAWN:%=build/layout/%.gds)

LAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlists layout model tests typical check compare signoff synthesis split trim pdr-sweep lock pending $(BENCHES:%=bench-%) clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several run at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# the rectifier's Verilog-A model, which the model bench fits and every deck can load
model: $(MODEL)

$(MODEL): model/rectifier_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# the drawn core: build/layout/*.gds and the committed doc/plots/layout_*.png
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.py
	@mkdir -p build/layout
	$(LAYOUT_ENV) klayout -zz -r layout/core.py

$(BENCHES:%=bench-%): bench-%: netlists layout model
	signoff sim $(CONFIG) $* --corner $(CORNER)

tests:
	$(PYTHON) -m pytest -q tests

# the whole chain from the antenna port at the typical corner
typical: netlists layout model
	signoff sim $(CONFIG) rf --corner tt

# CI: netlists, layout, tests, then every configuration whole, then the rf runs at tt on the
# schematics for the comparison with the extraction; the pending list is printed either way
check: netlists layout model tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory compare || status=1; \
	echo; echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending; exit $$status

# each RF figure at tt on the schematic against the extraction of the last sign-off run; a row
# that the schematic misses is no failure here, a figure that it does not print is
compare: netlists layout model
	-signoff sim $(CONFIG) rf --corner tt --schematic --out build/schematic >build/schematic.log 2>&1
	$(PYTHON) -m harvester.results compare build/signoff/harvester build/schematic

# off-chip network: chip impedance from held rf runs at tt, then balun and match together,
# repeated until the impedance that the new network gives the chip stays put
synthesis: netlists layout
	$(PYTHON) -m harvester.network converge
	$(PYTHON) -m harvester.network split

split:
	$(PYTHON) -m harvester.network split

# trim code of each process: the search at each corner, written to harvester/trim_table.json;
# the bench's rows fail while the table is missing or stale, and the writer checks every run
trim: netlists
	-signoff sim $(CONFIG) trim --out build/trim
	$(PYTHON) -m harvester.trim table build/trim

# the fitted model at every corner from -20 to 0 dBm at both bands, recorded under doc/ with
# the held runs on transistors at -10 dBm that the I(V) plot sets beside the model
pdr-sweep: netlists layout model
	-signoff sim $(CONFIG) model --out build/pdr
	-signoff sim signoff/rectifier.toml held --corner tt --at freq=915e6,2.45e9 --at vstore=0.6,0.8,1.0,1.2,1.4 --out build/pdr_iv
	$(PYTHON) -m harvester.pdr build/pdr build/pdr_iv

lock:
	signoff lock

signoff: netlists layout model
	for config in $(CONFIGS); do signoff run $$config; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
