PYTHON ?= python3
CONFIG := signoff/mbato_synth.toml
CORNER ?= typ

.PHONY: setup test lock lock-corners logic flow layout vco cp outbuf supply div op signoff crossings cost clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lock: setup
	signoff sim $(CONFIG) lock --corner typ

# once, outside CI: the whole transistor loop at slow and fast, both modes, side by side
lock-corners: setup
	mkdir -p build
	signoff sim $(CONFIG) lock --corner slow,fast --out build/lock_corners > build/lock_corners.log 2>&1; \
	  status=$$?; cat build/lock_corners.log; exit $$status

logic: setup
	signoff sim $(CONFIG) logic --corner typ

# the drawn first CML 2/3 cell: writes build/gds/div23_cml.gds (the kit's klayout in the
# machine's PYTHON_EXE, which must be set)
layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/div23_cml.py

# the logic through the kit's stock ORFS flow, timed at its slow and fast corners
flow: setup
	signoff sim $(CONFIG) flow --corner typ

vco cp outbuf supply div op: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# one bench at one corner with its cost: the bench's wall and CPU (its own and its ngspice runs'),
# as the README's per-bench table gives them
BENCH ?= vco
cost: setup
	rm -rf build/cost/$(BENCH)-$(CORNER)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/cost/$(BENCH)-$(CORNER)
	$(PYTHON) benches/cost.py build/cost/$(BENCH)-$(CORNER)

CROSSING_BENCHES ?= supply cp div op outbuf lockdet
CROSSING_CORNERS ?= slow_cold fast_hot_low slow_bcs fast_wcs

# once, outside CI: the block benches at the crossings of the specification's ranges
crossings: setup
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench@$$corner.log 2>&1; \
	done; done
	$(PYTHON) benches/crossings_report.py build/crossings

signoff: setup
	signoff run -j 6 $(CONFIG)

clean:
	rm -rf build
