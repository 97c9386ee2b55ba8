# Ovrail build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ovr_tap_2h ovr_dxor2_1 ovr_dand2_1
LOGIC_CELLS := ovr_dxor2_1 ovr_dand2_1
JOBS ?= $(shell nproc)

# Print a stage's wall time when its recipe line ends, also on failure
STAGE = @echo "stage $(1): start"; start=$$(date +%s); trap 'echo "stage $(1): $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all test venv proofs cells pcells tour unit signoff signoff-library signoff-pcells clean

all: venv proofs cells pcells tour signoff

# The unit tests read the built cells, so the cells come first
test: venv proofs cells unit pcells tour signoff

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(call STAGE,install) $(PYTHON) -m venv $(VENV) && \
		$(PY) -m pip install --quiet --upgrade pip && \
		$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Rail functions of the Verilog models
proofs: venv
	$(call STAGE,proofs) $(PY) -m ovrail.proofs $(LOGIC_CELLS)

# Cell layouts and abstracts
cells: venv
	$(call STAGE,build cells) $(PY) -m ovrail.build --out build --jobs $(JOBS) $(CELLS)

# Device PCell grid
pcells: venv
	$(call STAGE,build pcell grid) $(PY) -m ovrail.pcell_grid --out build/pcells

# Routed block
tour: cells
	$(call STAGE,place and route) $(MAKE) -C blocks/tour

unit: venv
	$(call STAGE,unit tests) $(PY) -m pytest -q tests

# Sign-off of every configuration, the library first
signoff: signoff-library signoff-pcells

signoff-library:
	$(call STAGE,sign-off library) signoff run signoff/ovrail.toml

signoff-pcells: signoff-library
	$(call STAGE,sign-off pcells) signoff run signoff/pcells.toml

clean:
	rm -rf build
