# Dolmen-Read entry points

PYTHON ?= .venv/bin/python
CORNER ?= tt
BENCH = $(PYTHON) bench/run.py
DECK = $(PYTHON) -m dolmen.spice

.PHONY: setup lane blocks params logic test signoff pending clean \
	channel esd term bias ctle dqs_rx dqs_gate strobe_dly slicer deser strobe_chain \
	r2 r5 r6 generate layout ibis ami flow training_plot

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# lane at one corner through the sign-off, with the CTLE extracted, and its eye plot
# signoff sim exits non-zero on a missed row; a bench that failed leaves no file to copy
lane: setup layout
	-signoff sim signoff/dolmen.toml lane --corner $(CORNER)
	cp build/signoff/dolmen.sim.lane/spec/lane/$(CORNER)/eye.png doc/plots/eye_$(CORNER).png

blocks: setup
	$(BENCH) blocks --corner $(CORNER)

# model parameters fitted by the blocks bench at CORNER
# on the sign-off netlist, with the CTLE extracted, as CI fits them
params: setup layout
	-signoff sim signoff/dolmen.toml blocks --corner $(CORNER)
	cp build/signoff/dolmen.sim.blocks/spec/blocks/$(CORNER)/model_params/$(CORNER).svh \
		model/params/$(CORNER).svh

# logic bench with the model at tt
logic: setup
	$(PYTHON) bench/logic.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/dolmen.toml

pending:
	@cat signoff/pending

# CTLE layout and its picture, drawn with KLayout's Python outside the project's venv
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(LAYOUT_PYTHON) layout/ctle.py
	klayout -zz -r layout/ctle_view.py

# logic through the stock OpenROAD flow, routed and timed at slow and fast, in build/flow
flow: setup
	$(PYTHON) bench/flow.py

# IBIS model from the sign-off's ibis bench at tt, ss and ff, with the CTLE extracted
ibis: setup layout
	$(PYTHON) tools/ibis_gen.py

# AMI model's header from the committed model parameters, then the model itself
ami: setup
	$(PYTHON) tools/ami_params.py
	$(MAKE) -C ami

# one target per block bench
channel esd term bias ctle dqs_rx dqs_gate strobe_dly slicer deser strobe_chain: setup
	$(BENCH) block $@ --corner $(CORNER)

# design-review decks
# strobe delay at codes 0 and 127 into the deser, now the deser bench itself
r2: setup
	for corner in ss ff; do $(BENCH) block deser --corner $$corner || exit 1; done

r5: setup
	for corner in tt ff; do $(PYTHON) bench/dqs_gate.py --corner $$corner --r5 || exit 1; done

r6: setup
	$(DECK) bench/r6_code_switch.sp --corner ss

# trained delay codes at tt on the model, doc/plots/training_tt.png
training_plot: setup
	$(PYTHON) bench/plot_training.py

# generated sources
generate:
	python3 tools/deser_tran_gen.py
	$(PYTHON) tests/cases/make_eye_cases.py
	$(PYTHON) tests/cases/make_channel_cases.py
	$(PYTHON) tests/cases/make_ctle_cases.py
	$(PYTHON) tests/cases/make_ami_cases.py
	$(PYTHON) tests/cases/make_flow_cases.py
	$(PYTHON) tests/cases/make_ibis_cases.py

clean:
	rm -rf build
