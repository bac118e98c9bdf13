# Arbona: benches, tests and sign-off

CONFIG := signoff/arbona.toml
CORNER ?= tt
BENCH ?= vco
PYTHON ?= python3
APT := DEBIAN_FRONTEND=noninteractive apt-get

.PHONY: all deps loop bench test lint check pending plots clean layout outgate bandswitch-together crossings flow

all: check

# simulators from the distribution, Python packages from requirements.txt
deps:
	@for tool in make ngspice iverilog verilator magic netgen:netgen-lvs klayout; do \
	  command -v $${tool%%:*} >/dev/null || missing="$$missing $${tool#*:}"; \
	done; \
	if [ -n "$$missing" ]; then $(APT) update -qq && $(APT) install -y -qq $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v signoff >/dev/null || { echo "signoff, the sign-off tool of the design machines, is not installed" >&2; exit 1; }
	@yosys -p help 2>/dev/null | grep -q read_slang || { echo "Yosys with its built-in read_slang is not installed" >&2; exit 1; }
	@command -v openroad >/dev/null && test -f "$(FLOW_HOME)/Makefile" || { echo "OpenROAD and its flow scripts (FLOW_HOME) are not installed" >&2; exit 1; }

# whole loop at one corner, then its table
loop: deps layout
	signoff sim $(CONFIG) loop --corner $(CORNER)
	@cat build/signoff/arbona.sim.loop/spec/table.md

# one bench at one corner
bench: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

# controller through the stock OpenROAD flow, slow and fast corners
flow: deps
	signoff sim $(CONFIG) flow

# controller lint, Verilator and Yosys's slang front end
lint: deps
	verilator --lint-only -Wall --top-module arbona_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top arbona_ctrl; synth -top arbona_ctrl; check -assert"

# unit tests and lint, then sign-off of the drawn bank and of the whole design
check: test lint pending layout
	signoff run signoff/bank.toml
	signoff run $(CONFIG)

# bank layout in Magic on the kit's generators, written to build/layout/bank.gds
layout: deps
	mkdir -p build/layout
	rm -f build/layout/bank.gds
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bank.tcl </dev/null >magic.log 2>&1
	@test -s build/layout/bank.gds || { echo "layout/bank.tcl wrote no GDS, see build/layout/magic.log" >&2; exit 1; }

# outgate bench one corner after another, figures appended to doc/records/outgate.txt
RECORD_CORNERS ?= tt ss ff cold
outgate: deps layout
	@mkdir -p doc/records
	@test -s doc/records/outgate.txt || echo "# outgate bench figures, appended by 'make outgate' (one block a corner)" > doc/records/outgate.txt
	for corner in $(RECORD_CORNERS); do \
	  signoff sim $(CONFIG) outgate --corner $$corner || exit 1; \
	  { echo; echo "## $$corner, commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; \
	    grep -E '^[a-z_0-9]+ = |: ngspice [0-9]+ s|ns in [0-9]+ s' build/signoff/arbona.sim.outgate/spec/outgate/$$corner/command.log; \
	  } >> doc/records/outgate.txt; \
	done

# band switch with gate and drain/source driven together beside the sequenced one, figures appended to doc/records/bandswitch.txt
bandswitch-together: deps layout
	@mkdir -p doc/records
	@test -s doc/records/bandswitch.txt || echo "# bandswitch bench with BANDSWITCH_TOGETHER=1, appended by 'make bandswitch-together' (one block a corner)" > doc/records/bandswitch.txt
	for corner in $(RECORD_CORNERS); do \
	  BANDSWITCH_TOGETHER=1 signoff sim $(CONFIG) bandswitch --corner $$corner --out build/bandswitch-together || exit 1; \
	  { echo; echo "## $$corner, commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"; \
	    grep -E '^[a-z_0-9]+ = ' build/bandswitch-together/spec/bandswitch/$$corner/command.log; \
	  } >> doc/records/bandswitch.txt; \
	done

# each block's shortest bench once at the corner crossings, three runs at once, table in doc/records/crossings.md
crossings: deps layout
	$(PYTHON) -m arbona.crossings

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# datasheet plots from recorded runs (matplotlib only here)
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
