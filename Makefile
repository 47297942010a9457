# ----------------------------------------------------------------------
# Makefile
# Builds, tests and signs off the droopguard slices.
# ----------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
SIGNOFF := signoff/droopguard.toml

# Cell records are split out of the table while the Makefile is read and
# rewritten only where an entry changed, so that editing one cell remakes
# that cell alone, also under make -n.
CELLS := $(shell $(PYTHON) -m droopguard.table --records $(BUILD)/records || echo TABLE_ERROR)
ifneq ($(filter TABLE_ERROR,$(CELLS)),)
$(error the cell table fails its checks; run $(PYTHON) -m droopguard.table)
endif

LIBRARY   := $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef)
EXTRACTED := $(foreach cell,$(filter-out dg_end,$(CELLS)),$(BUILD)/extracted/$(cell).spice)

# Cells with Liberty and Verilog views, and the Liberty file of each corner
CHARACTERISED := dg_and3_1 dg_oa21_1 dg_oa211_1
CORNERS       := tt ss
LIBERTY_tt    := droopguard_tt_1p20V_25C.lib
LIBERTY_ss    := droopguard_ss_1p08V_125C.lib
LIBERTIES     := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(LIBERTY_$(corner)))
MODELS        := $(foreach cell,$(CHARACTERISED),$(BUILD)/verilog/$(cell).v)

# Bench decks written from the cell records, the slices' CDL and the
# committed Liberty, which sign-off reads
RECORDS := $(foreach cell,$(CELLS),$(BUILD)/records/$(cell).json)
BENCHES := $(BUILD)/benches/written

# Spacing of the diffusions that can upset a slice, from the built GDS
SPACING := $(BUILD)/spacing/spacing.json

.PHONY: all layout benches spacing views check signoff report extract waveform points block clean $(addprefix cell-,$(CELLS))
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: layout $(EXTRACTED) $(LIBERTIES) $(MODELS) $(BENCHES) $(SPACING)

layout: $(BUILD)/setup.done $(LIBRARY)

# Python package and its imports, once per clone
$(BUILD)/setup.done: pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	mkdir -p $(BUILD) && touch $@

$(addprefix cell-,$(CELLS)): cell-%: $(BUILD)/lef/%.lef

# A stack is remade when one of its slices is.
include $(BUILD)/records/parts.mk

# ----------------------------------------------------------------------
# Flow steps of one cell
# ----------------------------------------------------------------------

$(BUILD)/cdl/%.cdl: $(BUILD)/records/%.json droopguard/netlist.py droopguard/table.py | $(BUILD)/setup.done
	$(PYTHON) -m droopguard.netlist $* $(BUILD)/cdl

$(BUILD)/devices/%/done: $(BUILD)/records/%.json droopguard/magic.py | $(BUILD)/setup.done
	$(PYTHON) -m droopguard.magic $*
	touch $@

$(BUILD)/gds/%.gds: $(BUILD)/records/%.json $(BUILD)/devices/%/done layout/%.py \
                    droopguard/slice.py droopguard/domino.py droopguard/kit.py cells/template.toml
	$(PYTHON) -m droopguard.slice $*

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(BUILD)/cdl/%.cdl droopguard/lef.py
	$(PYTHON) -m droopguard.lef $*

# signoff extract shares one work folder, so its runs take turns.
$(BUILD)/extracted/%.spice: $(BUILD)/lef/%.lef
	flock $(BUILD)/extract.lock signoff extract $(SIGNOFF) $*

# ----------------------------------------------------------------------
# Characterisation, Liberty and Verilog
# ----------------------------------------------------------------------

# One ngspice session per cell and corner, on the cell's extraction alone
$(BUILD)/characterise/%.json: $(BUILD)/extracted/$$(notdir $$*).spice signoff/waveform.toml \
                              droopguard/characterise.py droopguard/spice.py
	mkdir -p $(dir $@)
	$(PYTHON) -m droopguard.characterise $(patsubst %/,%,$(dir $*)) $(notdir $*)

$(BUILD)/lib/droopguard_%.lib: $$(foreach cell,$$(CHARACTERISED),$(BUILD)/characterise/$$(firstword $$(subst _, ,$$*))/$$(cell).json) \
                               droopguard/liberty.py
	$(PYTHON) -m droopguard.liberty $(firstword $(subst _, ,$*)) $(CHARACTERISED) --out $(BUILD)/lib

$(BUILD)/verilog/%.v: $(BUILD)/lib/$(LIBERTY_tt) droopguard/verilog.py
	$(PYTHON) -m droopguard.verilog $< $* --out $(BUILD)/verilog

# ----------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------

benches: $(BENCHES)

$(BENCHES): $(RECORDS) $(foreach cell,$(CHARACTERISED),$(BUILD)/cdl/$(cell).cdl) \
            $(foreach corner,$(CORNERS),lib/$(LIBERTY_$(corner))) signoff/waveform.toml signoff/droopguard.toml \
            droopguard/benches.py droopguard/cycle_bench.py droopguard/patterns.py droopguard/characterise.py \
            droopguard/setup_bench.py droopguard/liberty.py \
            | $(BUILD)/setup.done
	$(PYTHON) -m droopguard.benches --out $(BUILD)/benches
	touch $@

# ----------------------------------------------------------------------
# Upset study
# ----------------------------------------------------------------------

spacing: $(SPACING)

$(SPACING): $(foreach cell,$(filter-out dg_end,$(CELLS)),$(BUILD)/gds/$(cell).gds) droopguard/spacing.py \
            | $(BUILD)/setup.done
	$(PYTHON) -m droopguard.spacing --out $@

# Input edge of the kit's buffer; not part of all, its output is committed
waveform: | $(BUILD)/setup.done
	$(PYTHON) -m droopguard.waveform

# ----------------------------------------------------------------------
# Committed views, tests and sign-off
# ----------------------------------------------------------------------

views: all
	mkdir -p cdl lef lib verilog
	cp $(foreach cell,$(CELLS),$(BUILD)/cdl/$(cell).cdl) cdl/
	cp $(LIBRARY) lef/
	cp $(LIBERTIES) lib/
	cp $(MODELS) verilog/

extract: $(EXTRACTED)

check: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(SIGNOFF)

# Droop, keeper and upset reports from the last sign-off run; not part of all
report: $(SPACING)
	$(PYTHON) -m droopguard.droop_report $(BUILD)/signoff/droopguard reports/droop.rst
	$(PYTHON) -m droopguard.upset_report $(BUILD)/signoff/droopguard $(SPACING) reports/upset.rst

# Sizing points of the central cells, each built in its own folder under
# build/points and judged by DRC and LVS; not part of all, its report is
# committed
points: | $(BUILD)/setup.done
	$(PYTHON) -m droopguard.points --report reports/points.rst

# ----------------------------------------------------------------------
# Test block
# ----------------------------------------------------------------------

# The stack placed and routed among kit flops by ORFS, its grid checked
# by OpenROAD and its GDS by the kit's DRC deck; not part of all. The
# block has no fill, so the deck's density rules are left out.
BLOCK      := $(BUILD)/block
BLOCK_BASE := $(BLOCK)/results/ihp-sg13g2/dg_block/base
DRC_DECK   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

# After a change to the block's configuration ORFS remade only its GDS
# merge, so every run starts from an empty folder.
block: $(BUILD)/lef/dg_stack8.lef $(BUILD)/gds/dg_stack8.gds
	rm -rf $(BLOCK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) \
	        STACK_BUILD=$(CURDIR)/$(BUILD) NUM_CORES=4
	BLOCK_ODB=$(CURDIR)/$(BLOCK_BASE)/6_final.odb openroad -no_init -exit block/check_grid.tcl
	$(PYTHON_EXE) $(DRC_DECK) --path=$(CURDIR)/$(BLOCK_BASE)/6_final.gds --topcell=dg_block \
	        --run_dir=$(CURDIR)/$(BLOCK)/drc --mp=4 --no_density

clean:
	rm -rf $(BUILD)
