# pulse-rails: cells, views and sign-off

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/pulse_rails.toml

.PHONY: all gds views update-views rules sizing extract test pytest signoff pending clean

all: gds views

gds:
	$(PYTHON) -m pulse_rails.layout.library --out build/gds

# Views are built under build/, and sign-off compares them with the committed ones.
views: gds
	$(PYTHON) -m pulse_rails.views.lef --gds build/gds --out build/lef/pulse_rails.lef
	$(PYTHON) -m pulse_rails.views.verilog --out build/verilog/pulse_rails.v

update-views: views
	cp build/lef/pulse_rails.lef lef/pulse_rails.lef
	cp build/verilog/pulse_rails.v verilog/pulse_rails.v

rules:
	$(PYTHON) rules/extract_rules.py

# static-flip sizing study on schematic netlists; rewrites doc/reports/static_flip_sizing.md
sizing:
	$(PYTHON) -m pulse_rails.study.sizing

# Each step prints its wall time, which CI shows as a stage.
test: views
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	echo "== stage 'pytest' took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	echo "== stage 'signoff run' took $$(( $$(date +%s) - start )) s"; exit $$status

# the extracted netlists, which the bench tests simulate
extract: gds
	$(SIGNOFF) extract $(CONFIG)

pytest: extract
	$(PYTHON) -m pytest -q tests

signoff: views
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
