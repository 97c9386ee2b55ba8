# Tour block

ROOT := ../..
RUN := $(ROOT)/build/tour
CELLS := ovr_tap_2h ovr_dxor2_1 ovr_dand2_1 ovr_conv_1 ovr_ddff_1

SITE_LEF ?= $(ROOT)/lef/ovr_dh.lef
CELL_LEFS ?= $(CELLS:%=$(ROOT)/build/lef/%.lef)
CELL_GDS ?= $(CELLS:%=$(ROOT)/build/gds/%.gds)

OPENROAD ?= openroad
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
THREADS ?= $(shell nproc)

ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set)
endif
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif
PLATFORM := $(FLOW_HOME)/platforms/sky130hd
KIT_LEFS := $(PLATFORM)/lef/sky130_fd_sc_hd.tlef $(PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.PHONY: all

all: $(RUN)/6_final.gds

# Place and route in a fresh run folder, on the floorplan in flow.tcl unless DIE_AREA and CORE_AREA are given
$(RUN)/6_final.odb: flow.tcl taps.tcl pdn.tcl checks.tcl place.tcl tour.v $(SITE_LEF) $(CELL_LEFS)
	rm -rf $(RUN)
	mkdir -p $(RUN)
	RUN_DIR=$(RUN) SITE_LEF=$(SITE_LEF) CELL_LEFS="$(CELL_LEFS)" \
	  DIE_AREA="$(DIE_AREA)" CORE_AREA="$(CORE_AREA)" \
	  $(OPENROAD) -exit -no_init -threads $(THREADS) flow.tcl 2>&1 | tee $(RUN)/flow.log
	! grep -n '^\[ERROR' $(RUN)/flow.log

# Merge the routed DEF with the cell layouts
$(RUN)/6_final.gds: $(RUN)/6_final.odb $(CELL_GDS) $(KIT_GDS)
	$(PYTHON_EXE) $(FLOW_HOME)/util/generate_klayout_tech.py \
	  --template $(PLATFORM)/sky130hd.lyt --output $(RUN)/klayout.lyt \
	  --lef-files $(KIT_LEFS) $(SITE_LEF) $(CELL_LEFS) --reference-dir $(RUN)
	$(KLAYOUT) -zz -rd design_name=tour -rd in_def=$(RUN)/6_final.def \
	  -rd in_files="$(KIT_GDS) $(CELL_GDS)" -rd seal_file="" -rd layer_map="" \
	  -rd tech_file=$(RUN)/klayout.lyt -rd out_file=$(RUN)/6_final.gds \
	  -r $(FLOW_HOME)/util/def2stream.py 2>&1 | tee $(RUN)/gds.log
	! grep -n '^\[ERROR' $(RUN)/gds.log
