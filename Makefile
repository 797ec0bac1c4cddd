PYTHON ?= python3
CONFIG := signoff/abalone_file.toml
CORNER ?= tt

.PHONY: all setup sequencer flow layout layout_plot array_plot datasheet_waves datasheet_plots netlists generated sizes test smoke sim signoff powerup step_study crossings clean

all: sequencer layout

# SETUP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# SEQUENCER
build/sequencer/sequencer.spice: rtl/sequencer.sv synth/sequencer.tcl scripts/netlist_to_spice.py
	mkdir -p build/sequencer
	TMPDIR=/tmp TERM=xterm yosys -q -l build/sequencer/yosys.log -c synth/sequencer.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/sequencer/sequencer.json build/sequencer/sequencer.spice

sequencer: build/sequencer/sequencer.spice

# SEQUENCER FLOW
flow: sequencer
	bash flow/sequencer.sh

# READ DECODER LAYOUT
build/gds/rdecoder.gds: layout/rdecoder.py
	$(PYTHON) layout/rdecoder.py --out $@

# ARRAY LAYOUT
# The array script takes its layers and helpers from the decoder's.
build/gds/array.gds: layout/array.py layout/rdecoder.py
	$(PYTHON) layout/array.py --out $@

# DECODER AND ARRAY ABUTTED
build/gds/read_core.gds: layout/read_core.py build/gds/rdecoder.gds build/gds/array.gds
	$(PYTHON) layout/read_core.py --out $@

layout: build/gds/rdecoder.gds build/gds/array.gds build/gds/read_core.gds

# The plot names the commit whose script drew it.
layout_plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/rdecoder.gds doc/rdecoder_layout.png \
		--title "rdecoder drawn by layout/rdecoder.py at commit $$(git describe --always --dirty)"

# The commit is read once, since the first plot changes a tracked file.
array_plot: build/gds/array.gds
	commit=$$(git describe --always --dirty) && \
	$(PYTHON) scripts/plot_layout.py build/gds/array.gds doc/array_layout.png --cell array \
		--title "array drawn by layout/array.py at commit $$commit" && \
	$(PYTHON) scripts/plot_layout.py build/gds/array.gds doc/bitcell_layout.png --cell bitcell \
		--title "bitcell drawn by layout/array.py at commit $$commit"

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/make_netlists.py
	$(PYTHON) scripts/make_benches.py

# The committed outputs must equal what their generators write now.
generated: netlists
	git diff --exit-code -- cells/array.sp cells/abalone_file.sp benches/

# DECODER SIZES
sizes: layout
	signoff sim $(CONFIG) gate_delay --corner tt > build/gate_delay.txt
	$(PYTHON) scripts/logical_effort.py build/signoff/abalone_file.sim.gate_delay/spec/gate_delay/tt/run.log > doc/decoder_sizes.txt

# TESTS
test: setup sequencer
	$(PYTHON) -m pytest -q tests

# MAIN JOB
smoke: setup sequencer layout
	signoff sim $(CONFIG) smoke --corner tt

sim: sequencer layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: sequencer layout
	signoff run $(CONFIG)
	signoff run signoff/read_decoder.toml

# RECORDED RUNS
# Outside CI. Each whole-circuit run holds about 3 GB.
powerup: sequencer layout
	signoff sim $(CONFIG) powerup_vdd_first powerup_vddao_first --corner slow,fast -j 4 --out build/powerup

step_study: sequencer layout
	$(PYTHON) scripts/step_study.py -j 5

crossings: sequencer layout
	$(PYTHON) scripts/crossings.py $(if $(JOBS),-j $(JOBS))

# DATASHEET CURVES
# Three whole-circuit runs at typical, about 3 GB each.
WAVES := build/signoff/datasheet_waves.sim.read_wave+wakeup_wave+reset_in_flight/spec
VALUES ?= build/signoff/abalone_file/spec/values.csv

datasheet_waves: sequencer layout
	$(PYTHON) scripts/datasheet_waves.py

# RUN names the sign-off run that wrote VALUES, and WAVES_RUN the waveform runs.
datasheet_plots:
	test -n "$(RUN)" && test -n "$(WAVES_RUN)"
	$(PYTHON) scripts/plot_datasheet.py $(VALUES) --run "$(RUN)" --waves-run "$(WAVES_RUN)" \
		--read-wave $(WAVES)/read_wave/tt/read_wave.txt --wakeup-wave $(WAVES)/wakeup_wave/tt/wakeup_wave.txt

clean:
	rm -rf build
