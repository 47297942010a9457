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

LIBRARY := $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef)

.PHONY: all views check signoff extract clean $(addprefix cell-,$(CELLS))
.DELETE_ON_ERROR:
.SECONDARY:

all: $(BUILD)/setup.done $(LIBRARY)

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

# ----------------------------------------------------------------------
# Committed views, tests and sign-off
# ----------------------------------------------------------------------

views: all
	mkdir -p cdl lef
	cp $(foreach cell,$(CELLS),$(BUILD)/cdl/$(cell).cdl) cdl/
	cp $(LIBRARY) lef/

extract: all
	signoff extract $(SIGNOFF) $(CELLS)

check: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(SIGNOFF)

clean:
	rm -rf $(BUILD)
