# Fiemux: charge-demultiplexing optical burst receiver for IHP SG13G2

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSED_BENCHES := bias preamp slicer trimdac trimcharge sampler vstep pdlight noise
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs

.PHONY: help setup test pytest layout signoff receive crossed plot tables netlist

help: ## list the targets
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

setup: ## install the packages that the project uses
	@command -v iverilog >/dev/null || (apt-get update && apt-get install -y --no-install-recommends iverilog)
	@command -v ngspice >/dev/null || (apt-get update && apt-get install -y --no-install-recommends ngspice)
	@command -v verilator >/dev/null || (apt-get update && apt-get install -y --no-install-recommends verilator)
	@command -v signoff >/dev/null || { echo "setup: the signoff command is not installed" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "setup: klayout is not installed" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: pytest layout signoff ## the check of every landing: pytest, the layout, then signoff run on each configuration

pytest: ## the project's own tests
	$(PYTHON) -m pytest -q tests

layout: ## build/layout/sampler.gds from layout/sampler.py, and its picture doc/sampler.png
	$(PYTHON) layout/sampler.py build/layout/sampler.gds
	klayout -zz -rd gds=build/layout/sampler.gds -rd png=doc/sampler.png \
		-rd lyp=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/png.py

signoff: ## signoff run, whole, on each configuration in signoff/
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

receive: ## the receive bench at tt, with its figures
	signoff sim signoff/fiemux.toml receive --corner tt

crossed: ## the block benches at the crossed corners of signoff/crossed/crossed.toml, outside CI
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 2

plot: ## doc/receive_tt.png from the run folder of the last make receive
	$(PYTHON) scripts/plot_receive.py build/signoff/fiemux.sim.receive/spec/receive/tt doc/receive_tt.png

tables: ## rebuild the gm/ID tables from the kit's models
	$(PYTHON) gmid/make_tables.py

netlist: ## transistor counts and lonely nets of every subcircuit
	$(PYTHON) scripts/netlist.py
