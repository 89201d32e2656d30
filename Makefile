# Receive lane: benches, tests and sign-off

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: lane link-model lane-behavioural lane-corners crossed-corners wire-loads test unit signoff pending tables plots \
        channel ring-bands ctle-eye sampler sampler-offset loop-blocks deser clean

# main job: the blocks characterised, the logic trained on the model, then the lane on transistors
# from the logic's band and vcap, at the typical corner
lane: model
	$(PYTHON) benches/signoff/link.py lane --corner $(CORNER)

# the model bench alone: characterisation, cold lock, relock, jitter tolerance and BER
link-model: model
	$(PYTHON) benches/signoff/link.py model --corner $(CORNER)

# the same lane with every block behavioural
lane-behavioural:
	$(PYTHON) benches/signoff/lane.py --corner $(CORNER) --behavioural all

# sweeps outside CI: each block's shortest bench at the crossed corners (doc/corners.md), and every
# margin at wire_scale 1 and 2 at tt, ss and ff (doc/wire_loads.md)
crossed-corners:
	$(PYTHON) benches/sweeps/sweeps.py crossed

wire-loads:
	$(PYTHON) benches/sweeps/sweeps.py wires --jobs 6

# the lane at the two extreme corners
lane-corners: model
	for corner in ss ff; do $(PYTHON) benches/signoff/link.py lane --corner $$corner || exit 1; done

# The model is built before the sign-off run, whose benches each call `make model` and must
# find it up to date rather than build it at once.
test: unit model signoff

unit:
	$(PYTHON) -m pytest -q tests

# Sign-off starts more benches than there are cores, so that the lanes at wire_scale 2 start with the
# rest rather than behind them, and signoff/cdr.toml runs every bench but the lane at nice 10. Their
# ngspice and model runs share one slot a core (SIM_SLOTS, benches/rxbench/spice.py), since a run
# took a fifth more CPU with twice as many runs as cores.
SIGNOFF_JOBS ?= 16
CORES := $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

signoff: pending
	slots=$$(mktemp -d) && SIM_SLOTS=$$slots:$(CORES) $(SIGNOFF) run signoff/cdr.toml -j $(SIGNOFF_JOBS); \
	status=$$?; rm -rf "$$slots"; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

tables:
	$(PYTHON) benches/design/tables.py --corner tt

# ss and ff model parameters for the plots, in their own run folders, two ngspice runs at a time
PLOT_PARAMETERS := build/plots/ss.params build/plots/ff.params
PARAMETER_SOURCES := $(wildcard cells/*.sp benches/decks/*.sp benches/rxbench/*.py) \
    $(wildcard benches/signoff/*.py) signoff/cdr.limits.toml

# every plot from the design as it stands: the eye from a fresh ctle_eye run at tt, the training
# trace and the bathtub from the model on model/tt.params, the band map and the jitter tolerance
# from model/tt.params and the ss and ff parameters above, and the wire-load margins from the last
# sign-off run's report, which must match the tree
plots: model $(PLOT_PARAMETERS)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) benches/plots/plot_channel.py
	$(PYTHON) benches/signoff/ctle_eye.py --corner tt
	$(PYTHON) benches/plots/plot_eye.py
	$(PYTHON) benches/plots/plot_training.py
	$(PYTHON) benches/plots/plot_bathtub.py
	$(PYTHON) benches/plots/plot_band_map.py
	$(PYTHON) benches/plots/plot_jtol.py
	$(PYTHON) benches/plots/plot_wire_loads.py

build/plots/%.params: $(PARAMETER_SOURCES)
	$(PYTHON) benches/signoff/link.py params --corner $* --out $@ --folder build/plots/link/$* --runs 2 --origin "make plots"

# logic: Yosys latch check and Icarus reset test
.PHONY: rtl-check reset-test logic-smoke
rtl-check:
	$(PYTHON) benches/rxbench/rtl_check.py build/rtl_check

reset-test:
	$(PYTHON) benches/rxbench/reset_test.py build/reset_test

# logic bench: reset test and the logic's cases on the link model with model/tt.params
.PHONY: logic
logic:
	$(PYTHON) benches/signoff/logic.py

# flow bench: the logic through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) benches/signoff/flow.py

# design aid: the logic around a behavioural ring in Icarus
logic-smoke:
	@mkdir -p build/logic_smoke
	iverilog -g2012 -s smoke_tb -o build/logic_smoke/smoke.vvp benches/logic/smoke_tb.sv $(wildcard rtl/*.sv)
	vvp -n build/logic_smoke/smoke.vvp | tee build/logic_smoke/smoke.log
	@grep -q "^smoke_failures = 0$$" build/logic_smoke/smoke.log

channel:
	$(PYTHON) benches/signoff/channel.py

ring-bands:
	$(PYTHON) benches/signoff/ring_bands.py --corner $(CORNER)

ctle-eye:
	$(PYTHON) benches/signoff/ctle_eye.py --corner $(CORNER)

sampler:
	$(PYTHON) benches/signoff/sampler.py --corner $(CORNER)

sampler-offset:
	$(PYTHON) benches/signoff/sampler_offset.py --corner $(CORNER)

loop-blocks:
	$(PYTHON) benches/design/loop_blocks.py --corner $(CORNER)

deser:
	$(PYTHON) benches/design/deser.py --corner $(CORNER)

# bit-by-bit link model around the Verilated logic; MODEL_RTL names other logic sources
VERILATOR ?= verilator
MODEL_RTL ?= $(wildcard rtl/*.sv)
MODEL_BUILD := build/model
MODEL_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(wildcard model/*.cpp))
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall
MODEL_LOGIC := $(MODEL_BUILD)/logic/Vcdr_logic__ALL.a

.PHONY: model
model: $(MODEL_BUILD)/cdr_model

$(MODEL_LOGIC): $(MODEL_RTL)
	@test -n "$(MODEL_RTL)" || { echo "model: no logic sources under rtl/"; exit 1; }
	@mkdir -p $(MODEL_BUILD)/logic
	$(VERILATOR) --cc --build -j 2 -Wno-fatal --top-module cdr_logic --Mdir $(MODEL_BUILD)/logic \
	    -CFLAGS "-std=c++17 -O2" $(MODEL_RTL)
	touch $@

$(MODEL_BUILD)/obj/%.o: model/%.cpp | $(MODEL_LOGIC)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -MMD -MP -I$(MODEL_BUILD)/logic \
	    -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include -c $< -o $@

$(MODEL_BUILD)/cdr_model: $(MODEL_OBJECTS) $(MODEL_LOGIC)
	$(CXX) $(MODEL_CXXFLAGS) $(MODEL_OBJECTS) $(MODEL_LOGIC) $(MODEL_BUILD)/logic/libverilated.a -pthread -o $@

-include $(MODEL_OBJECTS:.o=.d)

# model parameters characterised at tt, committed for the benches that have no corner
.PHONY: model-params
model-params:
	$(PYTHON) benches/signoff/link.py params --corner tt --out model/tt.params --origin "make model-params"

clean:
	rm -rf build
