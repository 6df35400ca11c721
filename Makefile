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
	@echo "make: simulating the whole chain at 60 dB and trim code 8, typical corner, about 3 minutes on one core"
	@mkdir -p build
	$(SIGNOFF) sim signoff/readout.toml chain --corner tt --out build/chain | tee build/chain.log
	@grep -h "^gain = " build/chain/spec/chain/tt/run.log | sed 's/^gain = /make: 60 dB gain of the chain at tt, trim code 8: /'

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
