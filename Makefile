CONFIG := signoff/trilevel_tx.toml
BENCH ?= chain
CORNER ?= tt
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup build test unit signoff chain model-figure sim figures crossings clean

all: build

setup: $(VENV)/ready

$(VENV)/ready: tools/setup.sh
	tools/setup.sh

build: setup build/sequencer.vvp benches/env_stream.spice build/extracted/phase_modulator.merged.spice build/extracted/upmixer.merged.spice

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -s sequencer -o $@ $^

build/gds/phase_modulator.gds build/gds/upmixer.gds &: layout/switch_core.py | setup
	$(PYTHON) layout/switch_core.py

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml layout/merge_parallel.py
	signoff extract signoff/$*.toml
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice $@

benches/env_stream.spice: trilevel_tx/stream.py | setup
	$(PYTHON) -m trilevel_tx.stream $@

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/phase_modulator.toml
	signoff run signoff/upmixer.toml
	signoff run $(CONFIG)

# runs write into build/; `make figures` copies the datasheet's plots into doc/
# signoff sim exits non-zero when a row misses its limit; the plot still fails if the run wrote no data
chain: build
	signoff sim $(CONFIG) chain --corner $(CORNER) || echo "chain: a row missed its limit at $(CORNER), see above"
	$(PYTHON) -m trilevel_tx.plots chain build/signoff/trilevel_tx.sim.chain/spec/chain/$(CORNER)/chain.txt build/chain_output.png

model-figure: build
	signoff sim $(CONFIG) model --corner $(CORNER) || echo "model: a row missed its limit at $(CORNER), see above"
	$(PYTHON) -m trilevel_tx.plots model build/signoff/trilevel_tx.sim.model/spec/model/$(CORNER)/model_parameters.json build/model_output.png

figures: build/chain_output.png build/model_output.png
	cp build/chain_output.png doc/chain_output.png
	cp build/model_output.png doc/model_output.png

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the crossings of the specification's ranges, outside CI
crossings: build
	signoff run benches/crossings.toml
