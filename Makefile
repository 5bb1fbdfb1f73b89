PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130

.PHONY: all build test signoff clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

build: $(VENV)/installed
	$(foreach kit,$(KITS),$(PY) -m tobpix.build --kit $(kit) --out build &&) true

test: build
	$(PY) -m pytest -q

signoff: build
	signoff run signoff/tobpix_sky130.toml

clean:
	rm -rf build
