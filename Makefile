PYTHON := build/venv/bin/python
CORES ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv channel eye ctle-plots crossed test lane check clean

all: channel

venv: build/venv/.stamp

build/venv/.stamp: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

channel: build/channel/channel6.sp build/channel/channel8.sp

build/channel/channel%.sp: model/channel.py build/venv/.stamp
	mkdir -p $(dir $@)
	$(PYTHON) -m model.channel --loss-db $* --netlist $@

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

# each block's shortest bench at the crossed corners, outside CI, into doc/crossed_corners.rst
crossed: all
	$(PYTHON) -m benches.crossed --cores $(CORES)

check: all test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
