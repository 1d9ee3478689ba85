# ubrio — the two README commands are `make ref` (set up, build and measure the reference) and `make test`.
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
UBRIO := $(VENV)/bin/ubrio
REF_LAB ?= lab3
N ?= 200
export PDK := ihp-sg13g2

.PHONY: setup ref test mc gds list clean

$(VENV)/.stamp: pyproject.toml
	python3.11 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip==24.3.1
	$(PY) -m pip install -q -e '.[test,cace]'
	touch $@

setup: $(VENV)/.stamp

# Main job: build and measure the reference VCO lab at typ, ff and ss (falls back to the most complete lab).
ref: setup
	@lab=$(REF_LAB); [ -d labs/$$lab* ] || lab=$$(ls -d labs/lab*_* | tail -1 | xargs basename | cut -d_ -f1); \
	$(UBRIO) ref $$lab

test: setup
	$(PY) -m pytest -q --durations=40

list: setup
	$(UBRIO) list

# Long Monte Carlo of the VCO (seeds 1..N, recorded in the report)
mc: setup
	$(UBRIO) ref lab3 --only mc --set seed=$$(seq -s, 1 $(N))

-include Makefile.layout

clean:
	rm -rf build
