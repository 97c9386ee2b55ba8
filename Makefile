# Ovrail build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ovr_tap_2h ovr_dxor2_1 ovr_dand2_1 ovr_conv_1 ovr_ddff_1
LOGIC_CELLS := ovr_dxor2_1 ovr_dand2_1 ovr_conv_1 ovr_ddff_1
# Cells whose Verilog models are rail functions, which the prover reads
PROOF_CELLS := ovr_dxor2_1 ovr_dand2_1
# Nearest kit cells, extracted for the leakage bench and the datasheet
KIT_CELLS := sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__dfrtp_1
JOBS ?= $(shell nproc)

# Cell views keyed by the hash of their inputs, also for the sign-off's fault copies,
# so that two fault entries with one patch build the patched cell once
export OVRAIL_CACHE ?= $(CURDIR)/build/cache

# Print a stage's wall time when its recipe line ends, also on failure
STAGE = @echo "stage $(1): start"; start=$$(date +%s); trap 'echo "stage $(1): $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all test venv proofs cells char characterise extract datasheet pcells tour route unit signoff signoff-library signoff-pcells clean

all: venv proofs cells char pcells tour signoff

# The unit tests read the built cells and the extracted netlists, so they run
# beside the characterisation once both are there
test: venv proofs cells
	$(MAKE) --no-print-directory -j2 characterise unit
	$(MAKE) --no-print-directory pcells route signoff

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(call STAGE,install) $(PYTHON) -m venv $(VENV) && \
		$(PY) -m pip install --quiet --upgrade pip && \
		$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Rail functions of the Verilog models
proofs: venv
	$(call STAGE,proofs) $(PY) -m ovrail.proofs $(PROOF_CELLS)

# Cell layouts and abstracts
cells: venv
	$(call STAGE,build cells) $(PY) -m ovrail.build --out build --jobs $(JOBS) $(CELLS)

# Liberty from the extracted netlists, in ngspice decks of about equal work shared by JOBS processes
char: cells
	$(MAKE) --no-print-directory characterise

characterise: extract
	$(call STAGE,characterise) $(PY) -m ovrail.char --jobs $(JOBS) --lef build/lef --out build/lib $(CELLS)

# Netlists with parasitics of the logic cells and of their nearest kit cells
extract:
	$(call STAGE,extract) signoff extract signoff/ovrail.toml $(LOGIC_CELLS) $(KIT_CELLS)

# Comparison with the nearest kit cells, written to doc/datasheet.md
datasheet: char
	$(call STAGE,datasheet) $(PY) -m ovrail.datasheet

# Device PCell grid
pcells: venv
	$(call STAGE,build pcell grid) $(PY) -m ovrail.pcell_grid --out build/pcells

# Routed block
tour: cells
	$(MAKE) --no-print-directory route

route:
	$(call STAGE,place and route) $(MAKE) -C blocks/tour

unit: venv extract
	$(call STAGE,unit tests) $(PY) -m pytest -q tests

# Sign-off of every configuration, the library first
signoff: signoff-library signoff-pcells

signoff-library:
	$(call STAGE,sign-off library) signoff run signoff/ovrail.toml

signoff-pcells: signoff-library
	$(call STAGE,sign-off pcells) signoff run signoff/pcells.toml

clean:
	rm -rf build
