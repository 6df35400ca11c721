# kaycolumn readout
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps chain unit signoff test settle clean

all: chain

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# chain at the typical corner, printing its gain
chain: deps
	$(SIGNOFF) sim signoff/readout.toml chain --corner tt

unit: deps
	$(PYTHON) -m pytest -v tests

signoff: deps
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

# gain change 00 to 11 with 4 mV of input offset, too long for CI
settle: deps
	$(SIGNOFF) sim signoff/readout.toml settle --corner tt

clean:
	rm -rf build
