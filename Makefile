# ============================================================================
# Makefile  build, benches and sign-off of hammer-slice
# ============================================================================
SHELL      := /bin/bash
PDK        ?= sky130A
export PDK
PYTHON     ?= python3
BUILD      := build
NETLIST    := $(BUILD)/netlist
CELLS      := gm1 cmfb1 gm2 cmfb2 chopper capnet clkgen bias latch
LEAVES     := slice $(CELLS)
XHOME      := $(BUILD)/xhome
KIT_LIB    := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
STDCELLS   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Simulator settings of the runs outside sign-off, as the kit and sign-off set
# them.
SPICEINIT  := $(BUILD)/spiceinit/.spiceinit

# Bench conditions
CORNER     ?= tt
VDD        ?= 1.8
TEMP       ?= 27
SEED       ?= 7

.PHONY: all netlist tb trim mc logic test pytest signoff clean
all: netlist cosim

$(SPICEINIT):
	@mkdir -p $(dir $@)
	@printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' 'set xtrtol=7' > $@

include rtl/rtl.mk

# ----------------------------------------------------------------------------
# Netlists of the leaf cells
# ----------------------------------------------------------------------------
# xschem exits 1 without a netlist where HOME has no .xschem folder, so it gets
# a private HOME of its own.
netlist: $(patsubst %,$(NETLIST)/%.spice,$(LEAVES))

$(NETLIST)/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch) xschemrc
	@mkdir -p $(NETLIST) $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory' -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout of gm1
# ----------------------------------------------------------------------------
# Magic ends with status 0 after a script error, so the log and the GDS judge
# the run.
LAYOUT     := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png
layout:
	@mkdir -p $(LAYOUT)
	@rm -f $(LAYOUT)/gm1.gds $(LAYOUT)/*.mag
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gm1.tcl \
	  < /dev/null > gm1.log 2>&1
	@! grep -E '^Error|Error parsing' $(LAYOUT)/gm1.log
	@test -s $(LAYOUT)/gm1.gds || { tail -20 $(LAYOUT)/gm1.log; exit 1; }
	@grep -E '^slice ' $(LAYOUT)/gm1.log

layout-png: layout
	$(or $(PYTHON_EXE),$(PYTHON)) layout/gm1_png.py

# ----------------------------------------------------------------------------
# Place and route of the trim logic
# ----------------------------------------------------------------------------
FLOW_DIR   ?= $(BUILD)/flow

.PHONY: flow flow-png
flow:
	flow/flow.sh $(FLOW_DIR)
	$(PYTHON) benches/flow.py --reports $(FLOW_DIR)

flow-png:
	$(or $(PYTHON_EXE),$(PYTHON)) flow/trim_ctrl_png.py $(FLOW_DIR)/results/sky130hd/trim_ctrl/base/6_final.gds

# ----------------------------------------------------------------------------
# Closed-loop testbench at one condition
# ----------------------------------------------------------------------------
TB_RUN := $(BUILD)/tb/$(CORNER)_$(VDD)V_$(TEMP)C

tb: netlist cosim $(COSIM)/hammer_slice.spice $(SPICEINIT)
	@mkdir -p $(TB_RUN)
	@{ echo "* tb at $(CORNER), $(VDD) V, $(TEMP) C"; \
	  echo ".lib $(KIT_LIB) $(CORNER)"; \
	  echo ".temp $(TEMP)"; \
	  for cell in $(CELLS); do echo ".include $(CURDIR)/$(NETLIST)/$$cell.spice"; done; \
	  echo ".include $(STDCELLS)"; \
	  cat spice/ccia.spice $(COSIM)/hammer_slice.spice; \
	  sed -e '1d' -e '/^\.include/d' -e 's/^\.param vdd=.*/.param vdd=$(VDD)/' benches/tb.sp; } > $(TB_RUN)/tb.sp
	cd $(TB_RUN) && SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) OMP_NUM_THREADS=1 \
	  ngspice -b tb.sp > tb.log 2>&1 || { tail -20 tb.log; exit 1; }
	@grep -E '^idd = ' $(TB_RUN)/tb.log
	@$(PYTHON) benches/measure.py tb $(TB_RUN)

# ----------------------------------------------------------------------------
# Production trim of one seed
# ----------------------------------------------------------------------------
TRIM_RUN := $(BUILD)/trim/$(CORNER)_$(VDD)V_$(TEMP)C_seed$(SEED)

trim: netlist cosim $(SPICEINIT)
	@mkdir -p $(TRIM_RUN)
	@{ echo ".lib $(KIT_LIB) $(CORNER)_mm"; echo ".option seed=$(SEED)"; \
	  echo ".temp $(TEMP)"; echo ".param vdd=$(VDD)"; } > $(TRIM_RUN)/header.spice
	@cat $(patsubst %,$(NETLIST)/%.spice,$(CELLS)) > $(TRIM_RUN)/cells.spice
	SIGNOFF_DIR=$(abspath $(TRIM_RUN)) SIGNOFF_HEADER=$(abspath $(TRIM_RUN))/header.spice \
	  SIGNOFF_NETLIST=$(abspath $(TRIM_RUN))/cells.spice SIGNOFF_VDD=$(VDD) SIGNOFF_TEMP=$(TEMP) \
	  SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) benches/trim.py --report

# ----------------------------------------------------------------------------
# Trim logic testbench
# ----------------------------------------------------------------------------
# Icarus runs trim_ctrl inside a Verilog netlist of its kit cells, written
# from spice/hammer_slice.spice, and prints the sign-off figures.
LOGIC_RUN  := $(BUILD)/logic

logic:
	$(PYTHON) benches/logic.py --folder $(LOGIC_RUN) --report

# ----------------------------------------------------------------------------
# Offset table over seeds, supply and temperature
# ----------------------------------------------------------------------------
# Outside make test. Each seed runs its decks one after another, so MC_JOBS is
# the number of ngspice runs at a time.
MC_JOBS    ?= 2
MC_CORNERS ?= tt ss ff
MC_SEEDS   ?= $(shell seq 1 16)
MC_RUN     ?= mc-$(shell git rev-parse --short HEAD)
MC_DIR     := $(BUILD)/mc/$(MC_RUN)

mc: netlist cosim $(SPICEINIT)
	@mkdir -p $(MC_DIR)
	@cat $(patsubst %,$(NETLIST)/%.spice,$(CELLS)) > $(MC_DIR)/cells.spice
	SPICE_USERINIT_DIR=$(abspath $(dir $(SPICEINIT))) $(PYTHON) benches/mc.py --folder $(MC_DIR) \
	  --library $(KIT_LIB) --netlist $(MC_DIR)/cells.spice --corners $(MC_CORNERS) \
	  --seeds $(MC_SEEDS) --jobs $(MC_JOBS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist cosim layout
	signoff run signoff/hammer_slice.toml

test: netlist cosim layout pytest
	signoff run signoff/gm1.toml
	signoff run signoff/hammer_slice.toml; status=$$?; \
	  echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Error and noise model
# ----------------------------------------------------------------------------
# The table comes from the model and noise benches of a sign-off run:
# python3 -m model.collect --run build/signoff/hammer_slice
N          ?= 20000
TABLE      ?= model/tables/tt.txt

.PHONY: model
model:
	@test -f $(TABLE) || { echo "model table $(TABLE) is missing, collect it with python3 -m model.collect"; exit 1; }
	$(PYTHON) -m model --table $(TABLE) --draws $(N)

# ----------------------------------------------------------------------------
# Datasheet and distortion
# ----------------------------------------------------------------------------
# Outside make test. The datasheet's tables and plots come from a sign-off
# folder that holds hammer_slice/ and gm1/, and name the run that made it.
# matplotlib is installed into build/venv for this target alone.
SIGNOFF_DIR ?= $(BUILD)/signoff
RUN_NAME    ?=
VENV        := $(BUILD)/venv
DATASHEET   := doc/datasheet
SHEET_JOBS  ?= 3

.PHONY: datasheet distortion
datasheet: $(SPICEINIT)
	@test -n "$(RUN_NAME)" || { echo "make datasheet: name the run that made $(SIGNOFF_DIR), as in RUN_NAME=ci-6a27d4b"; exit 1; }
	@test -d $(SIGNOFF_DIR)/hammer_slice -a -d $(SIGNOFF_DIR)/gm1 || \
	  { echo "make datasheet: $(SIGNOFF_DIR) holds no hammer_slice/ and gm1/ of a sign-off run"; exit 1; }
	@test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	@$(VENV)/bin/python -c 'import numpy, matplotlib' 2>/dev/null || \
	  $(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy matplotlib
	$(VENV)/bin/python -m datasheet --signoff $(SIGNOFF_DIR) --run $(RUN_NAME) --out $(DATASHEET) \
	  --work $(BUILD)/datasheet --spiceinit $(dir $(SPICEINIT)) --jobs $(SHEET_JOBS)

# The runs go through signoff sim, which extracts gm1 and builds each deck as
# sign-off does, three at a time. A failed case stands in the table as failed
# and makes the target fail.
DIST_JOBS   ?= 3
DIST_COMMIT  = $(shell git describe --always --dirty --abbrev=7)
DIST_RUN    ?= distortion-$(DIST_COMMIT)
DIST_DIR    := $(BUILD)/signoff/distortion.sim.distortion/spec/distortion

distortion: netlist cosim layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim -j $(DIST_JOBS) benches/distortion.toml distortion \
	  --at fsig=500,2000; status=$$?; \
	  $(PYTHON) benches/distortion.py table $(DIST_DIR) --run $(DIST_RUN) --date $$(date +%F) \
	    --commit $(DIST_COMMIT) --out $(DATASHEET)/distortion.rst || status=1; \
	  exit $$status
