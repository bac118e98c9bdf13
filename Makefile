# Arbona: benches, tests and sign-off

CONFIG := signoff/arbona.toml
CORNER ?= tt
BENCH ?= band
PYTHON ?= python3

.PHONY: all loop bench test check pending clean

all: check

# whole loop at one corner, then its table
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	@cat build/signoff/arbona.sim.loop/spec/table.md

# one block deck at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# unit tests, then sign-off of every configuration
check: test pending
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
