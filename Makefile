# pulse-rails: cells, views and sign-off

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/pulse_rails.toml
BLOCK_GDS ?= build/block/block.gds
NOISE_KIT_CELLS := sg13g2_inv_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1

.PHONY: all gds extract lib views block pictures update-views rules sizing pfal-sizing fourphase-load noise noise-sweep decks decks-block kit-decks-report test pytest signoff pending clean

all: gds lib views block

gds:
	$(PYTHON) -m pulse_rails.layout.library --out build/gds

# the extracted netlists, the only ones that benches and characterisation simulate
extract: gds
	$(SIGNOFF) extract $(CONFIG)
	$(SIGNOFF) extract $(CONFIG) $(NOISE_KIT_CELLS)

# Liberty of every logic cell at every locked corner; prints its time, which CI shows
lib: extract
	@start=$$(date +%s); $(PYTHON) -m pulse_rails.characterise --out build/lib; status=$$?; \
	echo "== stage 'characterisation' took $$(( $$(date +%s) - start )) s"; exit $$status

# Views are built under build/, and sign-off compares them with the committed ones.
views: gds lib
	$(PYTHON) -m pulse_rails.views.lef --gds build/gds --out build/lef/pulse_rails.lef
	$(PYTHON) -m pulse_rails.views.verilog --lib build/lib --out build/verilog/pulse_rails.v

# The datapath placed and routed with every row cell, in build/block; prints its figures and times.
block: gds views
	$(PYTHON) -m pulse_rails.block.flow

# plan views of the logic cells and the block for the documents, drawn by KLayout into doc/pictures
pictures: gds block
	$(PYTHON) -m pulse_rails.views.pictures
	$(PYTHON) -m pulse_rails.views.pictures --block build/block/block.gds

update-views: views
	cp build/lef/pulse_rails.lef lef/pulse_rails.lef
	cp build/verilog/pulse_rails.v verilog/pulse_rails.v
	cp build/lib/pulse_rails_*.lib lib/

rules:
	$(PYTHON) rules/extract_rules.py

# static-flip sizing study on schematic netlists; rewrites doc/reports/static_flip_sizing.md
sizing:
	$(PYTHON) -m pulse_rails.study.sizing

# PFAL MUX2 sizes in static and four-phase operation; rewrites doc/reports/pfal_fourphase_sizing.md
pfal-sizing:
	$(PYTHON) -m pulse_rails.study.pfal_fourphase

# largest output load in four-phase operation; rewrites doc/reports/fourphase_load.md
fourphase-load: extract
	$(PYTHON) -m pulse_rails.study.fourphase_load

# supply-noise chains at both corners, 50 and 10 MHz; rewrites doc/reports/supply_noise.md
noise: extract
	$(PYTHON) -m pulse_rails.noise

# 10 to 250 MHz sweep of the inverter chains; rewrites doc/reports/supply_noise_sweep.md and its plot
noise-sweep: extract
	$(PYTHON) -m pulse_rails.noise.sweep

# rails and bulks decks on every library cell between two taps, and on the kit's cells against doc/reports/kit_decks.md
decks: gds
	$(PYTHON) -m pulse_rails.decks library
	$(PYTHON) -m pulse_rails.decks kit --check doc/reports/kit_decks.md

# the same decks on the routed block, which make builds
decks-block:
	$(PYTHON) -m pulse_rails.decks rails $(BLOCK_GDS)
	$(PYTHON) -m pulse_rails.decks bulks $(BLOCK_GDS)
	$(PYTHON) -m pulse_rails.decks.phases $(BLOCK_GDS)

kit-decks-report:
	$(PYTHON) -m pulse_rails.decks kit --report doc/reports/kit_decks.md

# Each step prints its wall time, which CI shows as a stage. Run make first: the
# tests and sign-off judge what it built.
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	echo "== stage 'pytest' took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory decks decks-block; status=$$?; \
	echo "== stage 'decks' took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	echo "== stage 'signoff run' took $$(( $$(date +%s) - start )) s"; exit $$status

pytest: extract
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
