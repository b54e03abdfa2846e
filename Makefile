PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv channel logic training-plot eye ctle-plots test lane check clean

all: channel logic

venv: build/venv/.stamp

build/venv/.stamp: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

channel: build/channel/channel6.sp build/channel/channel8.sp

build/channel/channel%.sp: model/channel.py build/venv/.stamp
	mkdir -p $(dir $@)
	$(PYTHON) -m model.channel --loss-db $* --netlist $@

# rx_logic linted on its own, then the Verilator bench around the front-end model
RTL := $(wildcard rtl/*.sv)
LOGIC_BENCH := tb/tb_logic.sv tb/frontend.sv

logic: build/logic/obj/Vtb_logic

build/logic/obj/Vtb_logic: $(RTL) $(LOGIC_BENCH)
	mkdir -p build/logic
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module rx_logic $(RTL)
	verilator --binary --timing -j 2 --top-module tb_logic -Mdir build/logic/obj -o Vtb_logic $(LOGIC_BENCH) $(RTL)

# the training trace of the normal case, from the logic bench's run folder
training-plot: all
	signoff sim signoff/pam4rx.toml logic
	$(PYTHON) -m model.plots training build/signoff/pam4rx.sim.logic/spec/logic/tt/training.csv doc/img/training_tt.png \
		--title "training of rx_logic on the front-end model, base table"

test: venv
	$(PYTHON) -m pytest -q tests

lane: all
	signoff sim signoff/pam4rx.toml lane --corner tt

# gain and group delay of every boost code, from a ctle run at tt and one at ss
ctle-plots: all
	for corner in tt ss; do \
		signoff sim signoff/pam4rx.toml ctle --corner $$corner && \
		$(PYTHON) -m model.plots ctle build/signoff/pam4rx.sim.ctle/spec/ctle/$$corner doc/img/ctle_$$corner.png \
			--title "ctle bench, transistors, $$corner" || exit 1; \
	done

# the eye of the last typical lane run, from the folder that make lane leaves
eye: venv
	$(PYTHON) -m model.plots eye build/signoff/pam4rx.sim.lane/spec/lane/tt/eye.npz doc/img/lane_eye_tt.png \
		--title "slicer inputs, transistor lane at tt, 127 PRBS7 symbols, thresholds dashed"

check: all test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
