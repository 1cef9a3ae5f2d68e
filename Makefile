# alltap build, main job and tests

PYTHON ?= python3
CORNER ?= tt

# converter runs side by side, bounded by memory (about 4.1 GB a run, 4300 MB with a margin) and by cores
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ {j = int($$2 / (4300 * 1024)); if (j > cores) j = cores; if (j < 1) j = 1; print j}' /proc/meminfo)
# offset samples hold the mid-scale path and the chains, about 2.4 GB each
OFFSET_JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ {j = int($$2 / (2600 * 1024)); if (j > cores) j = cores; if (j < 1) j = 1; print j}' /proc/meminfo)

.PHONY: jobs all setup netlists tables crossings convert scan sequence accuracy fsdrift-accuracy restart dc dc-mismatch fsdrift offset power wake rtl-check rtl-reset flow cosim test clean

all: netlists

# the count of converter runs side by side, for .ci/run
jobs:
	@echo $(JOBS)

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff iverilog vvp openroad yosys; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# generated netlists and decks, checked against the committed copies
netlists:
	$(PYTHON) scripts/tdc_netlist.py spice/alltap_tdc.spice
	$(PYTHON) scripts/benches.py bench
	$(PYTHON) scripts/enc_tree.py rtl/alltap_enc.sv
	git diff --exit-code -- spice/alltap_tdc.spice bench rtl/alltap_enc.sv

tables: setup
	$(PYTHON) scripts/gmid.py --corner $(CORNER)
	$(PYTHON) scripts/vdc_table.py

# the shortest bench of the cell, the track-and-hold and the bias at the crossings of the ranges
crossings: setup
	$(PYTHON) scripts/crossings.py --jobs $$(nproc)

# nine DC inputs converted at one corner, one run each side by side, codes printed
convert: setup netlists
	$(PYTHON) scripts/convert.py --corner $(CORNER)

# the centres of codes 28 to 36, where the two lines race closest
scan: setup netlists
	$(PYTHON) scripts/convert.py --corner $(CORNER) --codes 28,29,30,31,32,33,34,35,36

# conversions one after another in one run, with the bias and held voltages of each
CODES ?= 46,46,46
sequence: setup netlists
	$(PYTHON) scripts/sequence.py --corner $(CORNER) --codes $(CODES)

# one conversion at a tight reference and at candidate simulator settings
accuracy: setup netlists
	$(PYTHON) scripts/accuracy.py

# the fsdrift deck's step bounds against a tighter reference, at one die and condition
FSDRIFT_CASE ?= ss:typical:1.98:-40
fsdrift-accuracy: setup netlists
	$(PYTHON) scripts/accuracy.py --fsdrift $(FSDRIFT_CASE)

# the wake bench's segments (idle step bound, restart from node voltages) against one continuous run
restart: setup netlists
	$(PYTHON) scripts/restart.py --corner $(CORNER)

# converter benches at one corner; offset, wake and fsdrift are too slow for CI yet
dc power: setup netlists
	signoff sim signoff/alltap.toml $@ --corner $(CORNER)

# the dc bench on two fixed-seed mismatch samples and a nominal run at one corner, side by side
dc-mismatch: setup netlists
	signoff sim bench/converter.toml dc --corner $(CORNER) -j $(JOBS)

fsdrift: setup netlists
	signoff sim bench/converter.toml $@ --corner $(CORNER) -j $(JOBS)

# one run of segments one after another, so one converter's memory
wake: setup netlists
	signoff sim bench/converter.toml $@ --corner $(CORNER)

# thirty samples side by side, bounded by memory; run it with the machine otherwise idle
offset: setup netlists
	signoff sim bench/converter.toml offset --corner $(CORNER) -j $(OFFSET_JOBS)

# encoder: cocotb against the reference count, the reset test, the stock flow, the deck through d_cosim
rtl-check:
	$(PYTHON) tb/run_cocotb.py

rtl-reset:
	$(PYTHON) tb/reset.py

flow:
	$(PYTHON) flow/enc_flow.py

cosim:
	$(PYTHON) bench/enc_cosim.py --corner $(CORNER)

test: setup netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/alltap.toml -j $(JOBS)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
