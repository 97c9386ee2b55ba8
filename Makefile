# Ovrail build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ovr_tap_2h ovr_dxor2_1
CONFIGS := signoff/ovrail.toml

.PHONY: all test venv cells tour unit signoff clean

all: venv cells tour signoff

test: venv unit cells tour signoff

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Cell layouts and abstracts
cells: venv
	$(PY) -m ovrail.build --out build $(CELLS)

# Routed block
tour: cells
	$(MAKE) -C blocks/tour

unit: venv
	$(PY) -m pytest -q tests

# Sign-off of every configuration
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
