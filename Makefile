# pulse-rails: cells, views and sign-off

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/pulse_rails.toml

.PHONY: all gds views rules sizing test pytest signoff pending clean

all: gds views

gds:
	$(PYTHON) -m pulse_rails.layout.library --out build/gds

# Committed views are rebuilt from the GDS and the cell table.
views: gds
	$(PYTHON) -m pulse_rails.views.lef --gds build/gds --out lef/pulse_rails.lef
	$(PYTHON) -m pulse_rails.views.verilog --out verilog/pulse_rails.v

rules:
	$(PYTHON) rules/extract_rules.py

# static-flip sizing study on schematic netlists; rewrites doc/reports/static_flip_sizing.md
sizing:
	$(PYTHON) -m pulse_rails.study.sizing

# Each step prints its wall time, which CI shows as a stage.
test: gds
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "== stage 'pytest' took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== stage 'signoff run' took $$(( $$(date +%s) - start )) s"; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
