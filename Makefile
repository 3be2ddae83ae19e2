PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bruinputmux_pad_esd bruinputmux_tgate bruinputmux_precharge bruinputmux_buffer bruinputmux_bias
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/bruinputmux_%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RTL := rtl/clock_gate.sv rtl/sequencer.sv rtl/sequencer_cosim.sv
VENV := build/venv
PULSE_LOG := build/signoff/bruinputmux.sim.pulse/spec/pulse/tt/post.log
SEQUENCER_PORTS := clk rst_n pd sel[2] sel[1] sel[0] sw[7] sw[6] sw[5] sw[4] sw[3] sw[2] sw[1] sw[0] pre en_bias en_buf fast ready
ROUTED_DIR := build/routed
ROUTED_NETLIST := $(ROUTED_DIR)/results/sky130hd/sequencer/base/6_final.v
STDCELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# the measurement scripts that signoff runs take python3 from the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists rtl layout model synth flow venv test pulse clean sequencer-timing sequencer-bench crossings \
	mismatch plots datasheet model-params model-linearity model-pulse

all: netlists rtl layout model synth

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch | build
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $<
	grep -q '^\.subckt $* ' $@

layout: $(LAYOUTS)

# each script draws its bruinputmux_ cell in the current folder and writes its gds
build/layout/bruinputmux_%.gds: layout/%.tcl layout/common/draw.tcl | build
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $@

# layout pictures for the readme, committed
PYTHON_EXE ?= /opt/eda/bin/python3
PLOTS := $(LAYOUTS:build/layout/%.gds=doc/plots/%.png)

plots: $(PLOTS)

doc/plots/%.png: build/layout/%.gds doc/plots/layout.py
	$(PYTHON_EXE) doc/plots/layout.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

rtl: build/sequencer.vvp

model: build/channel.osdi

build/channel.osdi: model/channel.va | build
	openvaf $< -o $@

build/sequencer.vvp: $(RTL) | build
	iverilog -g2012 -o $@ -s sequencer_cosim $(RTL)

# the routed sequencer, with its clock tree and hold buffers, for the gate-level benches,
# by the same script as the flow bench, which runs it again from scratch in build/flow
synth: build/bruinputmux_sequencer.spice

$(ROUTED_NETLIST): flow/run rtl/clock_gate.sv rtl/sequencer.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) | build
	flow/run $(ROUTED_DIR)
	test -s $@

build/bruinputmux_sequencer.spice: $(ROUTED_NETLIST) flow/spice_netlist.py
	python3 -m flow.spice_netlist $< $(STDCELL_SPICE) $@ --ports "$(SEQUENCER_PORTS)"

flow:
	flow/run

build:
	mkdir -p build $(HOME)/.xschem

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt | build
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: all venv
	$(VENV)/bin/python -m pytest -q tests

pulse: netlists rtl layout venv
	signoff sim signoff/bruinputmux.toml pulse --corner tt; status=$$?; cat $(PULSE_LOG); exit $$status

# sweeps outside ci, recorded in doc/design_notes.rst
CROSSINGS := ss_hot_low,ff_hot_low,ss_cold_lowrc,ff_hot_highrc,sf_cold,sf_hot,fs_cold,fs_hot
SWEEP_JOBS ?= 6
CROSSING_BENCHES := switch stability startup offset settle inl pulse

crossings: all venv
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(SWEEP_JOBS) --out build/crossings

mismatch: all venv
	signoff sim signoff/bruinputmux.toml offset --corner tt,ff_hot --samples 100 -j $(SWEEP_JOBS) --out build/mismatch/offset
	signoff sim sweeps/mismatch.toml chanoffset pulse --corner tt --samples 10 -j $(SWEEP_JOBS) --out build/mismatch/channel

# datasheet curves from fresh runs at the three corners, outside ci
DATASHEET_RUNS := build/datasheet
DOC_VENV := build/docvenv

$(DOC_VENV)/ready: requirements.txt doc/requirements.txt | build
	/usr/bin/python3 -m venv $(DOC_VENV)
	$(DOC_VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt -r doc/requirements.txt
	touch $@

datasheet: all plots venv $(DOC_VENV)/ready
	signoff sim signoff/bruinputmux.toml settle inl pulse wakeup --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out $(DATASHEET_RUNS)/corners
	signoff sim signoff/bruinputmux.toml settle --corner tt --at rsource=1,10k,20k -j $(SWEEP_JOBS) --out $(DATASHEET_RUNS)/source
	signoff sim signoff/bruinputmux.toml fft --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out $(DATASHEET_RUNS)/fft
	$(DOC_VENV)/bin/python doc/plots/datasheet.py $(DATASHEET_RUNS) doc/plots

# channel model records outside ci, from the model bench's parameters at three corners
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_RUN := build/model/spec/model

model-params: all venv
	signoff sim signoff/bruinputmux.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model

$(MODEL_RUN)/tt/params.json:
	$(MAKE) model-params

model-linearity: all venv $(MODEL_RUN)/tt/params.json
	python3 -m analysis.linearity $(MODEL_RUN)

model-pulse: all venv $(MODEL_RUN)/tt/params.json
	python3 -m analysis.record $(MODEL_RUN)

clean:
	rm -rf build

build/sequencer_tb.vvp: rtl/clock_gate.sv rtl/sequencer.sv tests/sequencer_tb.sv | build
	iverilog -g2012 -o $@ $^

sequencer-timing: build/sequencer_tb.vvp
	vvp -n $<

# the images are compiled on every run, so a patched copy of the rtl is never
# judged from an older image
SEQUENCER_BENCH := rtl/clock_gate.sv rtl/sequencer.sv tests/sequencer_model.sv tests/sequencer_bench.sv
SEQUENCER_RESET := rtl/clock_gate.sv rtl/sequencer.sv tests/sequencer_reset.sv
SEED ?=

# the second image has a bias wait shorter than the buffer wait, and a fast start longer than the
# bias wait, so that a counter sized from one wait alone is caught
SHORT_BIAS := -Psequencer_bench.BIAS_WAIT=5 -Psequencer_bench.BUFFER_WAIT=40 -Psequencer_bench.FAST_WAIT=33

sequencer-bench: | build
	iverilog -g2012 -o build/sequencer_bench.vvp $(SEQUENCER_BENCH)
	iverilog -g2012 $(SHORT_BIAS) -o build/sequencer_bench_short_bias.vvp $(SEQUENCER_BENCH)
	iverilog -g2012 -o build/sequencer_reset.vvp $(SEQUENCER_RESET)
	vvp -n build/sequencer_bench.vvp $(if $(SEED),+seed=$(SEED))
	vvp -n build/sequencer_bench_short_bias.vvp $(if $(SEED),+seed=$(SEED))
	vvp -n build/sequencer_reset.vvp
