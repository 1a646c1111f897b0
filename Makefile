PYTHON ?= python3
CONFIG := signoff/mbato_synth.toml
CORNER ?= typ

.PHONY: setup test lock vco cp outbuf supply div op signoff clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

lock: setup
	signoff sim $(CONFIG) lock --corner typ

vco cp outbuf supply div op: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
