# kaycolumn readout
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
CROSSED := ff_low_hot,ss_high_cold,sf_low_cold,sf_high_hot,sf_low_hot,fs_low_cold,fs_high_hot,fs_low_hot,ss_rlow_clow,ff_rhigh_chigh
JOBS ?= 4
CROSSED_BENCHES := chain stab_input input_op startup_input stab_gain stab_cmfb gain_op out_op servo_range servo_leak stab_servo startup
# out_op alone follows a corner's ibias, so only it runs at the reference-current crossings
CROSSED_BIAS := ss_rlow_clow_ib9,ss_rlow_clow_ib11,tt_ib9,tt_ib11
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps chain unit signoff test settle plate layout crossed datasheet logic flow clean

all: chain

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# chain at the typical corner, printing its gain
chain: deps build/gds/gain_cell.gds
	@echo "make: simulating the whole chain at 60 dB and trim code 8, typical corner, about a minute on one core"
	@mkdir -p build
	$(SIGNOFF) sim signoff/readout.toml chain --corner tt --out build/chain | tee build/chain.log
	@gain=$$(sed -n 's/^gain = //p' build/chain/spec/chain/tt/post.log 2>/dev/null); \
	test -n "$$gain" || { echo "make: the chain bench printed no gain"; exit 1; }; \
	echo "make: 60 dB gain of the chain at tt, trim code 8: $$gain"

unit: deps
	$(PYTHON) -m pytest -v tests

# gain_cell from its Magic script
build/gds/gain_cell.gds: layout/gain_cell.tcl layout/draw.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/gain_cell.tcl

layout: build/gds/gain_cell.gds

# picture of the drawn cell for the datasheet
doc/gain_cell_layout.png: build/gds/gain_cell.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

signoff: deps build/gds/gain_cell.gds
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit signoff

# each block's shortest benches at the crossed corners, outside CI
crossed: deps build/gds/gain_cell.gds
	$(SIGNOFF) sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j $(JOBS) --out build/crossed | tee build/crossed.log
	$(SIGNOFF) sim corners/crossed.toml out_op --corner $(CROSSED_BIAS) -j $(JOBS) --out build/crossed_bias | tee build/crossed_bias.log

# readout_ctrl's bench and reset test in Icarus, then its OpenROAD flow
logic:
	$(PYTHON) rtl/run_logic.py

flow:
	$(PYTHON) flow/run_flow.py

# datasheet curves from their own benches, outside CI
datasheet: deps build/gds/gain_cell.gds
	$(PYTHON) tools/datasheet.py

# gain change 00 to 11 with 4 mV of input offset, too long for CI
settle: deps
	$(SIGNOFF) sim signoff/readout.toml settle --corner tt

# charge of the switched-out feedback capacitors at a gain change, gain_cell on its schematic
plate: deps
	$(SIGNOFF) sim signoff/readout.toml plate --corner tt --schematic --out build/plate

clean:
	rm -rf build
