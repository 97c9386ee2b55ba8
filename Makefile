# Ovrail build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ovr_tap_2h ovr_dxor2_1
CONFIGS := signoff/ovrail.toml

# Print a stage's wall time when its recipe line ends, also on failure
STAGE = @echo "stage $(1): start"; start=$$(date +%s); trap 'echo "stage $(1): $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all test venv cells tour unit signoff clean

all: venv cells tour signoff

test: venv unit cells tour signoff

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(call STAGE,install) $(PYTHON) -m venv $(VENV) && \
		$(PY) -m pip install --quiet --upgrade pip && \
		$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Cell layouts and abstracts
cells: venv
	$(call STAGE,build cells) $(PY) -m ovrail.build --out build $(CELLS)

# Routed block
tour: cells
	$(call STAGE,place and route) $(MAKE) -C blocks/tour

unit: venv
	$(call STAGE,unit tests) $(PY) -m pytest -q tests

# Sign-off of every configuration
signoff:
	$(call STAGE,sign-off) for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
