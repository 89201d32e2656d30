# Receive lane: benches, tests and sign-off

PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: lane lane-behavioural lane-corners test unit signoff pending tables plots \
        channel ring-bands ctle-eye sampler sampler-offset loop-blocks deser clean

# main job: the lane on transistors at the typical corner
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER)

# the same lane with every block behavioural
lane-behavioural:
	$(PYTHON) benches/lane.py --corner $(CORNER) --behavioural all

# the lane at the two extreme corners
lane-corners:
	for corner in ss ff; do $(PYTHON) benches/lane.py --corner $$corner || exit 1; done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: pending
	$(SIGNOFF) run signoff/cdr.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

tables:
	$(PYTHON) benches/tables.py --corner tt

plots:
	$(PYTHON) benches/plot_channel.py
	$(PYTHON) benches/plot_eye.py

# logic: Yosys latch check and Icarus reset test
.PHONY: rtl-check reset-test
rtl-check:
	$(PYTHON) benches/rxbench/rtl_check.py build/rtl_check

reset-test:
	$(PYTHON) benches/rxbench/reset_test.py build/reset_test

channel:
	$(PYTHON) benches/channel.py

ring-bands:
	$(PYTHON) benches/ring_bands.py --corner $(CORNER)

ctle-eye:
	$(PYTHON) benches/ctle_eye.py --corner $(CORNER)

sampler:
	$(PYTHON) benches/sampler.py --corner $(CORNER)

sampler-offset:
	$(PYTHON) benches/sampler_offset.py --corner $(CORNER)

loop-blocks:
	$(PYTHON) benches/loop_blocks.py --corner $(CORNER)

deser:
	$(PYTHON) benches/deser.py --corner $(CORNER)

clean:
	rm -rf build
