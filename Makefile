CONFIG := signoff/trilevel_tx.toml
BENCH ?= chain
CORNER ?= tt
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all setup build test unit signoff chain sim figures crossings clean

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

# runs write into build/
# signoff sim exits non-zero when a row misses its limit; the plot still fails if the run wrote no data
chain: build
	signoff sim $(CONFIG) chain --corner $(CORNER) || echo "chain: a row missed its limit at $(CORNER), see above"
	$(PYTHON) -m trilevel_tx.plots chain build/signoff/trilevel_tx.sim.chain/spec/chain/$(CORNER)/chain.txt build/chain_output.png

# the datasheet's curves, from the whole run that `make test` leaves in build/signoff/trilevel_tx, and a run of A/B
# at every trim code at tt, which CI does not run
RUN := build/signoff/trilevel_tx/spec
TRIM := build/signoff/trilevel_tx.sim.trim_curve/spec/trim_curve/tt

figures: build
	$(PYTHON) -m trilevel_tx.plots chain $(RUN)/chain/tt/chain.txt doc/chain_output.png
	$(PYTHON) -m trilevel_tx.plots spectrum $(RUN)/sideband/tt_sample_1/sideband.txt doc/spectrum.png
	$(PYTHON) -m trilevel_tx.plots compression $(RUN)/compression/ss_hot/compression.txt doc/compression.png
	$(PYTHON) -m trilevel_tx.plots model $(RUN)/model/tt/model_parameters.json doc/model_output.png
	signoff sim $(CONFIG) trim_curve --corner tt
	$(PYTHON) -m trilevel_tx.plots trim $(TRIM)/trim_curve.txt doc/trim_curve.png
	$(PYTHON_EXE) layout/picture.py
	cp build/switch_core.png doc/switch_core.png

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the crossings of the specification's ranges, outside CI
crossings: build
	signoff run benches/crossings.toml
