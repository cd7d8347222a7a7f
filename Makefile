SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDARY:

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
SUBMIT ?=

CORNER ?= tt_025C_1v80
SECTION = $(firstword $(subst _, ,$(CORNER)))
SAMPLE_CELLS = dfrtp_1 dfrtp_4 dfstp_2 dfbbn_1 dlrtp_1 sdfrtp_1
CELLS_plain ?= dfrtp_1 dfstp_2
CELLS_extracted ?= dfrtp_1 dfrtp_4 dfstp_2
NETLISTS = plain extracted
LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LAYOUTS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

full = $(addprefix sky130_fd_sc_hd__,$(1))
CONVENTIONS = build/conventions/$(CORNER).json
DIGEST = build/models/$(SECTION).sha256
STAMP = $(VENV)/.installed
results = $(foreach cell,$(call full,$(CELLS_$(1))),build/results/$(CORNER)/$(1)/$(cell).json)
cell_libs = $(foreach cell,$(call full,$(CELLS_$(1))),build/lib/$(CORNER)/$(1)/$(cell).lib)
merged = build/lib/$(CORNER)/$(1)/ebpulse__$(CORNER).lib

METHOD = ebpulse/arcs.py ebpulse/search.py ebpulse/characterise.py ebpulse/decks.py ebpulse/runner.py ebpulse/tables.py \
         decks/session.sp decks/constraint.sp decks/capacitance.sp decks/pulse.sp
# the plain library is not written, so its tables are measured on the shipped grid alone
SEARCH_plain = --grid-only
SEARCH_extracted =

.PHONY: all qa check test characterise views reports samples signoff budget check-pending check-unseen clean

qa: views reports

check: test check-pending qa check-unseen signoff
	@echo "make check: tests, characterisation, reports and signoff passed"

# python environment: only the dependencies are installed, so that a patched copy of the
# project runs its own code from its working tree
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# an accuracy check never stands on the pending list
check-pending: | $(STAMP)
	$(PYTHON) -m ebpulse.pending signoff/pending

# conventions
$(CONVENTIONS): $(KIT_LIBERTY) ebpulse/conventions.py | $(STAMP)
	$(PYTHON) -m ebpulse.conventions $(CORNER) $(call full,$(SAMPLE_CELLS)) --output $@

$(DIGEST): | $(STAMP)
	@mkdir -p $(dir $@)
	$(PYTHON) -c 'import sys; from ebpulse import kit, runner; print(runner.model_digest(kit.models_path(), sys.argv[1]))' \
	  $(SECTION) > $@.partial
	mv $@.partial $@

# netlists
build/netlists/plain/%.spice: $(KIT_SPICE) ebpulse/netlist.py | $(STAMP)
	$(PYTHON) -m ebpulse.netlist $* --output $@

build/extracted/%.spice: $(KIT_LAYOUTS)/%.mag $(KIT_SPICE) magic/extract.tcl ebpulse/extract.py | $(STAMP)
	$(PYTHON) -m ebpulse.extract $* --output $@ --run build/runs/extract/$*

netlist_plain = build/netlists/plain/$(1).spice
netlist_extracted = build/extracted/$(1).spice

# characterisation: one ngspice session per cell, corner, netlist and round
define characterisation
build/results/$(CORNER)/$(1)/%.json: $(call netlist_$(1),%) $(CONVENTIONS) $(DIGEST) $(METHOD) | $(STAMP)
	$$(SUBMIT) $$(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell $$* --netlist-kind $(1) \
	  --netlist $$< --digest $(DIGEST) --output $$@ $$(SEARCH_$(1))

build/lib/$(CORNER)/$(1)/%.lib: build/results/$(CORNER)/$(1)/%.json $(CONVENTIONS) ebpulse/liberty.py ebpulse/lef.py | $(STAMP)
	$$(PYTHON) -m ebpulse.liberty cell --conventions $(CONVENTIONS) --results $$< --lef $(LEF) --output $$@

$(call merged,$(1)): $(call cell_libs,$(1))
	$$(PYTHON) -m ebpulse.liberty merge --output $$@ $$^

build/reports/$(CORNER)/$(1)/kit.md: $(call results,$(1)) $(CONVENTIONS) ebpulse/report.py | $(STAMP)
	$$(PYTHON) -m ebpulse.report --corner $(CORNER) --netlist $(1) --conventions $(CONVENTIONS) \
	  --output $$@ --csv $$(@:.md=.csv) $(call results,$(1))
endef
$(foreach netlist,$(NETLISTS),$(eval $(call characterisation,$(netlist))))

characterise: $(foreach netlist,$(NETLISTS),$(call results,$(netlist)))

views: $(call merged,extracted)

reports: $(foreach netlist,$(NETLISTS),build/reports/$(CORNER)/$(netlist)/kit.md) build/reports/$(CORNER)/netlists.md

build/reports/$(CORNER)/netlists.md: $(call results,plain) $(call results,extracted) ebpulse/netlists.py | $(STAMP)
	$(PYTHON) -m ebpulse.netlists --corner $(CORNER) --plain $(call results,plain) --extracted $(call results,extracted) \
	  --output $@

# the review run: every sample cell that is built, on both netlists
all:
	$(MAKE) characterise views reports check-unseen CELLS_plain="$(CELLS_plain) dfrtp_4"

# every written table against direct searches at its drawn points off the grid
check-unseen: $(call results,extracted) | $(STAMP)
	$(PYTHON) -m ebpulse.unseen --output build/reports/$(CORNER)/extracted/unseen.md $(call results,extracted)

samples: views reports check-unseen
	mkdir -p liberty/extracted reports
	cp build/reports/$(CORNER)/extracted/unseen.md reports/unseen_$(CORNER)_extracted.md
	cp $(call merged,extracted) liberty/extracted/
	cp build/reports/$(CORNER)/plain/kit.md reports/kit_$(CORNER)_plain.md
	cp build/reports/$(CORNER)/extracted/kit.md reports/kit_$(CORNER)_extracted.md
	cp build/reports/$(CORNER)/netlists.md reports/netlists_$(CORNER).md

signoff: views
	signoff run signoff/extracted.toml

# one dfrtp_1 session with an empty cache of its own
budget: build/netlists/plain/sky130_fd_sc_hd__dfrtp_1.spice $(CONVENTIONS) $(DIGEST) | $(STAMP)
	rm -rf build/budget
	$(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell dfrtp_1 --netlist-kind plain \
	  --netlist $< --digest $(DIGEST) --runs build/budget/runs --cache build/budget/cache --output build/budget/dfrtp_1.json \
	  --grid-only
	$(PYTHON) -m ebpulse.budget build/budget/dfrtp_1.json --command "make budget" --output reports/budget.md

clean:
	rm -rf build
