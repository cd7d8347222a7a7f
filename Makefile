SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDARY:

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
SUBMIT ?=
SLURM = build/slurm
SLURM_CONF = $(CURDIR)/$(SLURM)/slurm.conf

CORNER ?= tt_025C_1v80
SECTION = $(firstword $(subst _, ,$(CORNER)))
SAMPLE_CELLS = dfrtp_1 dfrtp_4 dfstp_2 dfbbn_1 dlrtp_1 sdfrtp_1
# the combinational cells onto which Yosys maps the counter; ABC needs the buffer in the library
COUNTER_CELLS = buf_1 inv_1 nand2_1
# the CI sample: a set of cells whose written extracted library lay within the kit median at review, as many
# as the CI stages hold within 45 minutes on four cores (reports/budget.md)
CELLS_plain ?= dfrtp_1 dfstp_2 $(COUNTER_CELLS)
CELLS_extracted ?= dfrtp_1 dfstp_2 dfrtp_4 dlrtp_1 sdfrtp_1 $(COUNTER_CELLS)
# cells that do not fit the CI budget, characterised and signed off by make all, the longest first
REVIEW_CELLS_plain = $(filter-out $(CELLS_plain),sdfrtp_1 dfbbn_1 dfrtp_4 dlrtp_1)
REVIEW_CELLS_extracted = $(filter-out $(CELLS_extracted),sdfrtp_1 dfbbn_1 dfrtp_4 dlrtp_1)
CELLS_bare ?= dfrtp_1 dfstp_2
# cells that are characterised and reported but left out of the merged library, each on signoff/pending
# with its measured error: dfbbn_1 takes the extracted library of the six past its kit median bound
LEFT_OUT_extracted ?= dfbbn_1
# constraint families left out of a written library, each on signoff/pending with its error against the kit
LEFT_OUT_ARCS_extracted ?= setup hold
# setup and hold tables do not fit the CI budget, so CI measures without them and make all with them
WITHOUT ?= setup hold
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
cell_libs = $(foreach cell,$(call full,$(filter-out $(LEFT_OUT_$(1)),$(CELLS_$(1)))),build/lib/$(CORNER)/$(1)/$(cell).lib)
merged = build/lib/$(CORNER)/$(1)/ebpulse__$(CORNER).lib

# the code of each stage; the views, reports and the design are cheap to remake, so they follow the whole package
EXTRACTION_CODE = ebpulse/netlists/extraction.py ebpulse/netlists/subcircuit.py ebpulse/kit.py ebpulse/common.py
NETLISTS_CODE = $(EXTRACTION_CODE) ebpulse/netlists/estimate.py ebpulse/netlists/plain.py
PACKAGE = $(wildcard ebpulse/*.py ebpulse/*/*.py)
# every file that can change a measured value: the modules that the method digest covers, and the decks
METHOD = $(wildcard ebpulse/simulation/*.py ebpulse/arcs/*.py ebpulse/characterise/*.py) \
         ebpulse/netlists/subcircuit.py ebpulse/kit.py ebpulse/common.py \
         decks/session.sp decks/constraint.sp decks/capacitance.sp decks/pulse.sp decks/delay.sp
# the bare subcircuit is a study, measured on the shipped grid alone and written into no library
SEARCH_bare = --grid-only
# points between grid lines that the unseen-point check measures beside each table's drawn points
NAMED = tests/cases/unseen/named.csv
ESTIMATE = build/estimate/hd.json

.PHONY: all qa findings check test test-sessions test-groups test-data test-others characterise views reports samples signoff signoff-plain signoff-extracted budget \
        samples-review check-pending check-layout check-unseen check-sdf check-counter check-paths sdf estimate study-bare \
        slurm-up slurm-down clean FORCE

qa: views reports findings

check: test check-pending check-layout qa check-unseen check-sdf check-counter check-paths signoff
	$(PYTHON) -m ebpulse.slurm stop --folder $(SLURM)
	@echo "make check: tests, layout, characterisation, reports, SDF, the counter, its timed paths and signoff passed"

# python environment: only the dependencies are installed, so that a patched copy of the
# project runs its own code from its working tree
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

# four pytest processes of about equal length, so that the tests take the four cores of the CI budget
TEST_PARTS = sessions groups data
TESTS_sessions = tests/test_second_simulation.py tests/test_pulse_second_simulation.py tests/test_cell_second_simulation.py
TESTS_groups = tests/test_groups.py
TESTS_data = tests/test_data_second_simulation.py tests/test_runner.py

test: $(addprefix test-,$(TEST_PARTS)) test-others

$(addprefix test-,$(TEST_PARTS)): test-%: $(STAMP)
	$(PYTHON) -m pytest -q $(TESTS_$*)

test-others: $(STAMP)
	$(PYTHON) -m pytest -q tests $(addprefix --ignore=,$(foreach part,$(TEST_PARTS),$(TESTS_$(part))))

# an accuracy check never stands on the pending list
check-pending: | $(STAMP)
	$(PYTHON) -m ebpulse.pending signoff/pending

# one folder a stage, no import of a later stage, no loop, no module past 600 lines
check-layout: | $(STAMP)
	$(PYTHON) -m ebpulse.layout

# conventions
$(CONVENTIONS): $(KIT_LIBERTY) ebpulse/conventions.py ebpulse/liberty_values.py ebpulse/kit.py build/lists/$(CORNER)/conventions.cells | $(STAMP)
	$(PYTHON) -m ebpulse.conventions $(CORNER) $(call full,$(SAMPLE_CELLS) $(COUNTER_CELLS)) --output $@

build/lists/$(CORNER)/without: FORCE
	@mkdir -p $(dir $@)
	@echo $(WITHOUT) | cmp -s - $@ || echo $(WITHOUT) > $@

# tables whose warm-started values missed those of the five-point scan by more than the closure keep the
# scan at every point (SCAN_NETLIST_CELL, each table as PIN/RELATED/TIMING_TYPE/TABLE), each on signoff/pending
SCAN_extracted_sky130_fd_sc_hd__dfrtp_4 ?= RESET_B/CLK/recovery_rising/rise_constraint
SCAN_extracted_sky130_fd_sc_hd__dfbbn_1 ?= RESET_B/CLK_N/removal_falling/rise_constraint
SCAN_plain_sky130_fd_sc_hd__dfbbn_1 ?= SET_B/CLK_N/removal_falling/rise_constraint
scan_lists = $(sort $(filter SCAN_%,$(.VARIABLES)))
build/lists/$(CORNER)/scanned: FORCE
	@mkdir -p $(dir $@)
	@echo $(foreach name,$(scan_lists),$(name)=$(subst $(eval) ,+,$($(name)))) | cmp -s - $@ || \
	  echo $(foreach name,$(scan_lists),$(name)=$(subst $(eval) ,+,$($(name)))) > $@

build/lists/$(CORNER)/conventions.cells: FORCE
	@mkdir -p $(dir $@)
	@echo $(SAMPLE_CELLS) $(COUNTER_CELLS) | cmp -s - $@ || echo $(SAMPLE_CELLS) $(COUNTER_CELLS) > $@

$(DIGEST): | $(STAMP)
	@mkdir -p $(dir $@)
	$(PYTHON) -c 'import sys; from ebpulse import kit; from ebpulse.simulation import ngspice; print(ngspice.model_digest(kit.models_path(), sys.argv[1]))' \
	  $(SECTION) > $@.partial
	mv $@.partial $@

# netlists
build/netlists/plain/%.spice: $(KIT_SPICE) $(ESTIMATE) $(NETLISTS_CODE) | $(STAMP)
	$(PYTHON) -m ebpulse.netlists.plain $* --estimate $(ESTIMATE) --output $@

build/netlists/bare/%.spice: $(KIT_SPICE) $(NETLISTS_CODE) | $(STAMP)
	$(PYTHON) -m ebpulse.netlists.plain $* --bare --output $@

build/extracted/%.spice: $(KIT_LAYOUTS)/%.mag $(KIT_SPICE) magic/extract.tcl $(EXTRACTION_CODE) | $(STAMP)
	$(PYTHON) -m ebpulse.netlists.extraction $* --output $@ --run build/runs/extract/$*

netlist_plain = build/netlists/plain/$(1).spice
netlist_extracted = build/extracted/$(1).spice
netlist_bare = build/netlists/bare/$(1).spice

# goals that read neither the training list nor the session groups
LIGHT_GOALS = clean slurm-down
HEAVY_GOALS = $(filter-out $(LIGHT_GOALS),$(or $(MAKECMDGOALS),qa))

# plain estimate: the training cells are extracted as the sample is, into a folder of their own
ifneq ($(HEAVY_GOALS),)
include build/estimate/training.mk
endif

# make reads the list of training cells from the estimate's own code and starts again
build/estimate/training.mk: ebpulse/netlists/estimate.py | $(STAMP)
	@mkdir -p $(dir $@)
	$(PYTHON) -m ebpulse.netlists.estimate training > $@.partial
	mv $@.partial $@

build/estimate/extracted/%.spice: $(KIT_LAYOUTS)/%.mag $(KIT_SPICE) magic/extract.tcl $(EXTRACTION_CODE) | $(STAMP)
	$(PYTHON) -m ebpulse.netlists.extraction $* --output $@ --run build/runs/extract/$*

$(ESTIMATE): $(foreach cell,$(call full,$(TRAINING_CELLS)),build/estimate/extracted/$(cell).spice) $(NETLISTS_CODE) | $(STAMP)
	$(PYTHON) -m ebpulse.netlists.estimate fit --output $@ $(filter %.spice,$^)

build/reports/$(CORNER)/estimate.md: $(ESTIMATE) $(foreach cell,$(call full,$(SAMPLE_CELLS)),build/extracted/$(cell).spice) \
                                     $(NETLISTS_CODE) | $(STAMP)
	$(PYTHON) -m ebpulse.netlists.estimate report --estimate $(ESTIMATE) --output $@ --command "make estimate" $(filter %.spice,$^)

estimate: build/reports/$(CORNER)/estimate.md

# a cell whose single session would set a stage's wall time runs in sessions by arc group, each a
# target of its own, and its results are merged from them; the signoff fault that rebuilds the
# extracted dfrtp_1 alone splits it the same way
SPLIT_CELLS_plain ?= sdfrtp_1 dfbbn_1
SPLIT_CELLS_extracted ?= sdfrtp_1 dfbbn_1
SPLIT_CELLS_bare ?=

ifneq ($(HEAVY_GOALS),)
include build/groups/$(CORNER).mk
endif

build/groups/$(CORNER).mk: $(CONVENTIONS) $(METHOD) | $(STAMP)
	@mkdir -p $(dir $@)
	$(PYTHON) -m ebpulse.characterise groups --conventions $(CONVENTIONS) $(call full,$(SAMPLE_CELLS)) > $@.partial
	mv $@.partial $@

# each netlist's sessions go where SUBMIT sends them; without a SUBMIT, make check sends the plain sample's
# through srun to a one-node Slurm that it starts on this host, and names the configuration in the recipe
# because CI runs with an empty environment
ifneq ($(filter check,$(MAKECMDGOALS)),)
ifeq ($(SUBMIT),)
SUBMIT_plain = SLURM_CONF=$(SLURM_CONF) srun --ntasks=1 --cpus-per-task=1
SCHEDULER_plain = slurm-up
endif
endif
SUBMIT_plain ?= $(SUBMIT)
SUBMIT_extracted ?= $(SUBMIT)
SUBMIT_bare ?= $(SUBMIT)

slurm-up: | $(STAMP)
	$(PYTHON) -m ebpulse.slurm start --folder $(SLURM)

slurm-down:
	$(if $(wildcard $(SLURM)/*.pid),$(PYTHON) -m ebpulse.slurm stop --folder $(SLURM),@echo "no Slurm daemon of $(SLURM) to stop")

define split_characterisation
build/results/$(CORNER)/$(1)/$(2).json: $(foreach group,$(GROUPS_$(2)),build/groups/$(CORNER)/$(1)/$(2)/$(group).json) \
                                         $(CONVENTIONS) $(METHOD) | $(STAMP)
	$$(PYTHON) -m ebpulse.characterise merge --conventions $(CONVENTIONS) --cell $(2) --output $$@ \
	  $$(filter build/groups/%,$$^)

build/groups/$(CORNER)/$(1)/$(2)/%.json: $(call netlist_$(1),$(2)) $(CONVENTIONS) $(DIGEST) $(METHOD) $(NAMED) \
                                          build/lists/$(CORNER)/without build/lists/$(CORNER)/scanned | $(STAMP) $(SCHEDULER_$(1))
	$$(SUBMIT_$(1)) $$(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell $(2) --netlist-kind $(1) \
	  --netlist $$< --digest $(DIGEST) --group $$* --output $$@ $$(SEARCH_$(1)) $(addprefix --without ,$(WITHOUT)) \
	  $$(addprefix --scan ,$$(SCAN_$(1)_$(2))) --named $(NAMED)
endef
$(foreach netlist,$(NETLISTS) bare,$(foreach cell,$(call full,$(SPLIT_CELLS_$(netlist))),\
  $(eval $(call split_characterisation,$(netlist),$(cell)))))

# characterisation: one ngspice session per cell, corner, netlist and round
define characterisation
build/results/$(CORNER)/$(1)/%.json: $(call netlist_$(1),%) $(CONVENTIONS) $(DIGEST) $(METHOD) $(NAMED) \
                                      build/lists/$(CORNER)/without build/lists/$(CORNER)/scanned | $(STAMP) $(SCHEDULER_$(1))
	$$(SUBMIT_$(1)) $$(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell $$* --netlist-kind $(1) \
	  --netlist $$< --digest $(DIGEST) --output $$@ $$(SEARCH_$(1)) $(addprefix --without ,$(WITHOUT)) \
	  $$(addprefix --scan ,$$(SCAN_$(1)_$$*)) --named $(NAMED)

build/lib/$(CORNER)/$(1)/%.lib: build/results/$(CORNER)/$(1)/%.json $(CONVENTIONS) $(PACKAGE) \
                                build/lists/$(CORNER)/$(1).cells | $(STAMP)
	$$(PYTHON) -m ebpulse.views.liberty cell --conventions $(CONVENTIONS) --results $$< --lef $(LEF) --output $$@ \
	  $(addprefix --leave-out ,$(LEFT_OUT_ARCS_$(1)))

# the cell list is rewritten only when it changes, so that the merged library and the reports
# follow a change of the sample in either direction
build/lists/$(CORNER)/$(1).cells: FORCE
	@mkdir -p $$(dir $$@)
	@echo $(CELLS_$(1)) without $(LEFT_OUT_$(1)) $(LEFT_OUT_ARCS_$(1)) | cmp -s - $$@ || \
	  echo $(CELLS_$(1)) without $(LEFT_OUT_$(1)) $(LEFT_OUT_ARCS_$(1)) > $$@

$(call merged,$(1)): $(call cell_libs,$(1)) build/lists/$(CORNER)/$(1).cells
	$$(PYTHON) -m ebpulse.views.liberty merge --output $$@ $$(filter %.lib,$$^)

build/reports/$(CORNER)/$(1)/unseen.md: $(call results,$(1)) build/lists/$(CORNER)/$(1).cells $(NAMED) $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.qa.unseen --output $$@ --named $(NAMED) $(call results,$(1))

build/reports/$(CORNER)/$(1)/findings.csv: $(call results,$(1)) build/lists/$(CORNER)/$(1).cells $(CONVENTIONS) \
                                           $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.qa findings --conventions $(CONVENTIONS) --netlist $(1) --output $$(@D) $(call results,$(1))

build/reports/$(CORNER)/$(1)/kit.md: $(call results,$(1)) build/lists/$(CORNER)/$(1).cells $(CONVENTIONS) \
                                     $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.qa.comparison --corner $(CORNER) --netlist $(1) --conventions $(CONVENTIONS) \
	  --output $$@ --csv $$(@:.md=.csv) $(call results,$(1))
endef
$(foreach netlist,$(NETLISTS) bare,$(eval $(call characterisation,$(netlist))))

characterise: $(foreach netlist,$(NETLISTS),$(call results,$(netlist)))

views: $(foreach netlist,$(NETLISTS),$(call merged,$(netlist)))

reports: $(foreach netlist,$(NETLISTS),build/reports/$(CORNER)/$(netlist)/kit.md) build/reports/$(CORNER)/netlists.md \
         build/reports/$(CORNER)/estimate.md

# QA: the findings of each netlist at this corner, then the ranked list across every corner built
FINDINGS = $(foreach netlist,$(NETLISTS),build/reports/$(CORNER)/$(netlist)/findings.csv)

build/reports/findings.md: $(FINDINGS) $(PACKAGE) | $(STAMP)
	$(PYTHON) -m ebpulse.qa rank --output $@ --csv build/reports/findings.csv --summary build/reports/findings_summary.md \
	  --command "make findings" $(sort $(FINDINGS) $(foreach netlist,$(NETLISTS),$(wildcard build/reports/*/$(netlist)/findings.csv)))

findings: build/reports/findings.md

# the bare subcircuit, held to no bound
study-bare: build/reports/$(CORNER)/bare/kit.md

# SDF of each cell at one stated slew and load, with which the harness drives and loads every pin,
# and the counter's SDF at the slews and loads that OpenSTA gives each of its instances
SDF_SLEW = 0.1
SDF_LOAD = 0.005
HARNESS = verilog/harness.v
COUNTER = designs/counter.v

define sdf_and_counter
build/sdf/$(CORNER)/$(1)/ebpulse__$(CORNER).sdf: $(call merged,$(1)) $(HARNESS) $(PACKAGE) | $(STAMP)
	rm -f $$(@D)/sky130_fd_sc_hd__*.sdf
	$$(PYTHON) -m ebpulse.views.sdf cells --liberty $$< --harness $(HARNESS) --slew $(SDF_SLEW) --load $(SDF_LOAD) --output $$(@D)
	$$(PYTHON) -m ebpulse.views.sdf merge --output $$@ $$(@D)/sky130_fd_sc_hd__*.sdf

build/counter/$(CORNER)/$(1)/mapped.v: $(call merged,$(1)) $(COUNTER) $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.design.counter map --liberty $$< --output $$(@D)

build/counter/$(CORNER)/$(1)/slews.csv: build/counter/$(CORNER)/$(1)/mapped.v $(call merged,$(1)) sta/counter.tcl sta/counter.sdc \
                                        $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.design.counter slews --liberty $(call merged,$(1)) --netlist $$< --output $$@

build/sdf/$(CORNER)/$(1)/counter.sdf: build/counter/$(CORNER)/$(1)/slews.csv build/counter/$(CORNER)/$(1)/mapped.v \
                                      $(call merged,$(1)) $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.views.sdf design --liberty $(call merged,$(1)) --netlist build/counter/$(CORNER)/$(1)/mapped.v --top counter \
	  --slews $$< --output $$@

build/counter/$(CORNER)/$(1)/timing.json: build/counter/$(CORNER)/$(1)/mapped.v build/sdf/$(CORNER)/$(1)/counter.sdf \
                                          $(call merged,$(1)) sta/counter.tcl sta/counter.sdc $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.design.counter time --liberty $(call merged,$(1)) --netlist $$< --sdf build/sdf/$(CORNER)/$(1)/counter.sdf \
	  --output $$@
endef
$(foreach netlist,$(NETLISTS),$(eval $(call sdf_and_counter,$(netlist))))

# the kit's library gets no SDF of ebpulse's
build/counter/$(CORNER)/kit/mapped.v: $(KIT_LIBERTY) $(COUNTER) $(PACKAGE) | $(STAMP)
	$(PYTHON) -m ebpulse.design.counter map --liberty $< --output $(@D)

build/counter/$(CORNER)/kit/timing.json: build/counter/$(CORNER)/kit/mapped.v $(KIT_LIBERTY) sta/counter.tcl sta/counter.sdc \
                                         $(PACKAGE) | $(STAMP)
	$(PYTHON) -m ebpulse.design.counter time --liberty $(KIT_LIBERTY) --netlist $< --output $@

sdf: $(foreach netlist,$(NETLISTS),build/sdf/$(CORNER)/$(netlist)/ebpulse__$(CORNER).sdf build/sdf/$(CORNER)/$(netlist)/counter.sdf)

# every SDF written, read by ebpulse's reader and by OpenSTA against its netlist
check-sdf: sdf
	for netlist in $(NETLISTS); do \
	  folder=build/sdf/$(CORNER)/$$netlist; library=build/lib/$(CORNER)/$$netlist/ebpulse__$(CORNER).lib; \
	  $(PYTHON) -m ebpulse.views.sdf check --liberty $$library --netlist $$folder/harness.v --top harness \
	    $$folder/sky130_fd_sc_hd__*.sdf $$folder/ebpulse__$(CORNER).sdf && \
	  $(PYTHON) -m ebpulse.views.sdf check --liberty $$library --netlist build/counter/$(CORNER)/$$netlist/mapped.v --top counter \
	    $$folder/counter.sdf && \
	  $(PYTHON) -m ebpulse.views.sdf readback --liberty $$library --netlist $$folder/harness.v --top harness \
	    --sdf $$folder/ebpulse__$(CORNER).sdf --log $$folder/readback_harness.log && \
	  $(PYTHON) -m ebpulse.views.sdf readback --liberty $$library --netlist build/counter/$(CORNER)/$$netlist/mapped.v --top counter \
	    --sdf $$folder/counter.sdf --log $$folder/readback_counter.log || exit 1; \
	done
	@echo "check-sdf: every SDF read back by ebpulse and by OpenSTA"

# the counter on ebpulse's two libraries and on the kit's, side by side
build/reports/$(CORNER)/counter.md: $(foreach name,$(NETLISTS) kit,build/counter/$(CORNER)/$(name)/timing.json) $(PACKAGE) | $(STAMP)
	$(PYTHON) -m ebpulse.design.counter report --output $@ --command "make check-counter" \
	  $(foreach name,$(NETLISTS) kit,$(name)=build/counter/$(CORNER)/$(name)/timing.json)

check-counter: build/reports/$(CORNER)/counter.md

# the mapped counter at transistor level, each library against the cell netlists it was made from, and
# its paths against OpenSTA's on that library; the report fails past the specification's 10 %
define timed_paths
build/paths/$(CORNER)/$(1)/paths.json: build/counter/$(CORNER)/$(1)/mapped.v build/counter/$(CORNER)/$(1)/slews.csv \
                                       $(call merged,$(1)) $(CONVENTIONS) $(foreach cell,$(call full,$(CELLS_$(1))),$(call netlist_$(1),$(cell))) \
                                       decks/counter.sp sta/paths.tcl sta/counter.sdc $(PACKAGE) | $(STAMP)
	$$(PYTHON) -m ebpulse.design.paths run --conventions $(CONVENTIONS) --liberty $(call merged,$(1)) --netlist $$< \
	  --cells $$(dir $(call netlist_$(1),cell)) --slews build/counter/$(CORNER)/$(1)/slews.csv --netlist-kind $(1) \
	  --run build/runs/$(CORNER)/$(1)/counter_paths --output $$@
endef
$(foreach netlist,$(NETLISTS),$(eval $(call timed_paths,$(netlist))))

build/reports/$(CORNER)/paths.md: $(foreach netlist,$(NETLISTS),build/paths/$(CORNER)/$(netlist)/paths.json) $(PACKAGE) | $(STAMP)
	$(PYTHON) -m ebpulse.design.paths report --output $@ --command "make check-paths" \
	  $(foreach netlist,$(NETLISTS),build/paths/$(CORNER)/$(netlist)/paths.json)

check-paths: build/reports/$(CORNER)/paths.md

build/reports/$(CORNER)/netlists.md: $(call results,plain) $(call results,extracted) \
                                     $(foreach netlist,$(NETLISTS),build/lists/$(CORNER)/$(netlist).cells) $(PACKAGE) | $(STAMP)
	$(PYTHON) -m ebpulse.qa.netlists --corner $(CORNER) --plain $(call results,plain) --extracted $(call results,extracted) \
	  --output $@

# the review run: every sample cell on both netlists, and the sign-off of the extracted library with
# the cells outside the CI sample
all:
	$(MAKE) characterise views reports findings check-unseen CELLS_plain="$(CELLS_plain) $(REVIEW_CELLS_plain)" \
	  CELLS_extracted="$(CELLS_extracted) $(REVIEW_CELLS_extracted)" WITHOUT=
	signoff run signoff/review.toml

FORCE:

# every written table against direct searches at its drawn points off the grid
check-unseen: $(foreach netlist,$(NETLISTS),build/reports/$(CORNER)/$(netlist)/unseen.md)

# the committed copies of the CI sample, or of the review run in folders named review
SAMPLES ?=

samples: views reports findings check-unseen $(if $(SAMPLES),,check-counter check-paths)
	mkdir -p liberty/extracted/$(SAMPLES) liberty/plain/$(SAMPLES) reports/$(SAMPLES)
	for netlist in $(NETLISTS); do \
	  cp build/reports/$(CORNER)/$$netlist/unseen.md reports/$(SAMPLES)unseen_$(CORNER)_$$netlist.md && \
	  cp build/reports/$(CORNER)/$$netlist/kit.md reports/$(SAMPLES)kit_$(CORNER)_$$netlist.md && \
	  cp build/lib/$(CORNER)/$$netlist/ebpulse__$(CORNER).lib liberty/$$netlist/$(SAMPLES) || exit 1; \
	done
	cp build/reports/$(CORNER)/netlists.md reports/$(SAMPLES)netlists_$(CORNER).md
	$(if $(SAMPLES),,cp build/reports/$(CORNER)/counter.md reports/counter_$(CORNER).md)
	$(if $(SAMPLES),,cp build/reports/$(CORNER)/paths.md reports/paths_$(CORNER).md)
	$(if $(SAMPLES),,awk -f sta/first_of_each_cell.awk build/sdf/$(CORNER)/extracted/counter.sdf > reports/counter_$(CORNER)_extracted.sdf)
	cp build/reports/findings_summary.md reports/$(SAMPLES)findings.md
	cp build/reports/$(CORNER)/estimate.md reports/estimate_$(CORNER).md

samples-review:
	$(MAKE) samples SAMPLES=review/ CELLS_plain="$(CELLS_plain) $(REVIEW_CELLS_plain)" \
	  CELLS_extracted="$(CELLS_extracted) $(REVIEW_CELLS_extracted)" WITHOUT=

signoff: signoff-extracted signoff-plain

signoff-extracted signoff-plain: views
	signoff run signoff/$(subst signoff-,,$@).toml

# one dfrtp_1 session with an empty cache of its own, the same with the push-out closed by halving,
# then each stage of make check alone on four cores, in a clean clone of HEAD
CI_STAGES = "Python environment=$(STAMP)" "tests=test" "training extraction and estimate=estimate" \
            "characterisation of the sample=characterise" "views, reports and unseen-point check=qa check-unseen" \
            "SDF, counter and timed-path checks=check-sdf check-counter check-paths" \
            "signoff run signoff/extracted.toml=signoff-extracted" "signoff run signoff/plain.toml=signoff-plain"
CI_CORES = 0-3

budget: build/netlists/plain/sky130_fd_sc_hd__dfrtp_1.spice $(CONVENTIONS) $(DIGEST) | $(STAMP)
	rm -rf build/budget
	$(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell dfrtp_1 --netlist-kind plain \
	  --netlist $< --digest $(DIGEST) --runs build/budget/runs --cache build/budget/cache --output build/budget/dfrtp_1.json \
	  --grid-only
	$(PYTHON) -m ebpulse.characterise --conventions $(CONVENTIONS) --cell dfrtp_1 --netlist-kind plain \
	  --netlist $< --digest $(DIGEST) --runs build/budget/runs_halving --cache build/budget/cache \
	  --output build/budget/dfrtp_1_halving.json --grid-only --pushout-verdicts
	git clone -q . build/budget/clone
	stages=(); number=0; for item in $(CI_STAGES); do \
	  number=$$((number + 1)); started=$$(date +%s); \
	  (cd build/budget/clone && taskset -c $(CI_CORES) $(MAKE) -j4 $${item#*=} > ../stage_$$number.out 2>&1) || exit 1; \
	  stages+=("--stage" "$${item%%=*}=$$(( $$(date +%s) - started ))"); \
	done; \
	$(PYTHON) -m ebpulse.budget build/budget/dfrtp_1.json --verdicts build/budget/dfrtp_1_halving.json \
	  --command "make budget" --output reports/budget.md "$${stages[@]}" \
	  --revision $$(git -C build/budget/clone rev-parse --short HEAD) --comparison reports/search_comparison_$(CORNER).md

clean:
	rm -rf build
