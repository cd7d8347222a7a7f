SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDARY:

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
SUBMIT ?=

CORNER ?= tt_025C_1v80
SECTION = $(firstword $(subst _, ,$(CORNER)))
PLAIN_CELLS ?= dfrtp_1 dfstp_2
SAMPLE_CELLS = dfrtp_1 dfrtp_4 dfstp_2 dfbbn_1 dlrtp_1 sdfrtp_1
LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

full = $(addprefix sky130_fd_sc_hd__,$(1))
CONVENTIONS = build/conventions/$(CORNER).json
DIGEST = build/models/$(SECTION).sha256
PLAIN_RESULTS = $(foreach cell,$(call full,$(PLAIN_CELLS)),build/results/$(CORNER)/plain/$(cell).json)
PLAIN_CELL_LIBS = $(foreach cell,$(call full,$(PLAIN_CELLS)),build/lib/$(CORNER)/plain/$(cell).lib)
PLAIN_LIB = build/lib/$(CORNER)/plain/ebpulse__$(CORNER).lib
STAMP = $(VENV)/.installed

METHOD = ebpulse/arcs.py ebpulse/search.py ebpulse/characterise.py ebpulse/decks.py ebpulse/runner.py \
         decks/session.sp decks/constraint.sp decks/capacitance.sp

.PHONY: qa check test characterise views samples signoff clean

qa: views
	$(PYTHON) -m ebpulse.report --corner $(CORNER) --netlist plain --conventions $(CONVENTIONS) $(PLAIN_RESULTS)

check: test qa signoff
	@echo "make check: tests, characterisation and signoff ran"

# python environment
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# conventions
$(CONVENTIONS): $(KIT_LIBERTY) ebpulse/conventions.py | $(STAMP)
	$(PYTHON) -m ebpulse.conventions $(CORNER) $(call full,$(SAMPLE_CELLS)) --output $@

$(DIGEST): | $(STAMP)
	@mkdir -p $(dir $@)
	$(PYTHON) -c 'import sys; from ebpulse import kit, runner; print(runner.model_digest(kit.models_path(), sys.argv[1]))' $(SECTION) > $@.partial
	mv $@.partial $@

# netlists
build/netlists/plain/%.spice: $(KIT_SPICE) ebpulse/netlist.py | $(STAMP)
	$(PYTHON) -m ebpulse.netlist $* --output $@

# characterisation: one ngspice session per cell, corner and netlist
build/results/$(CORNER)/plain/%.json: build/netlists/plain/%.spice $(CONVENTIONS) $(DIGEST) $(METHOD) | $(STAMP)
	$(SUBMIT) $(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell $* --netlist-kind plain \
	  --netlist $< --digest $(DIGEST) --output $@

characterise: $(PLAIN_RESULTS)

# views
build/lib/$(CORNER)/plain/%.lib: build/results/$(CORNER)/plain/%.json $(CONVENTIONS) ebpulse/liberty.py ebpulse/lef.py | $(STAMP)
	$(PYTHON) -m ebpulse.liberty cell --conventions $(CONVENTIONS) --results $< --lef $(LEF) --output $@

$(PLAIN_LIB): $(PLAIN_CELL_LIBS)
	$(PYTHON) -m ebpulse.liberty merge --output $@ $^

views: $(PLAIN_LIB)

samples: views
	mkdir -p liberty/plain
	cp $(PLAIN_LIB) liberty/plain/

signoff: views
	signoff run signoff/plain.toml

clean:
	rm -rf build
