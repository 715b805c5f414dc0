# nesa: build, characterise, verify, sign off
#   make            build nesa, characterise every cell at CORNER, merge the library
#   make check      unit tests, then CI's fixed sample: characterisation, nesa verify, the disable,
#                   lone-driver, mapping and timed-path checks, signoff run, the held-item and kit-median checks
#   make check-all  unit tests, then every cell: the same checks with signoff/nesa_all.toml

CORNER ?= tt
JOBS ?= $(shell nproc)
BUILD ?= build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

NESA := $(BUILD)/nesa
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.spice))))

# kit cells are measured from the kit's own SPICE, the netlist signoff simulates for them
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER)_025C_1v80.lib
KIT_CELLS := sky130_fd_sc_hd__a222oi_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__einvn_4 \
  sky130_fd_sc_hd__einvp_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__nand2_1 \
  sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__o2bb2ai_1

# CI's sample is the fixed cell list of signoff/nesa.toml; it is built apart, under $(BUILD)/ci
SAMPLE := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/nesa.toml | tr -d '",')
SAMPLE_OWN := $(filter $(CELLS),$(SAMPLE))
SAMPLE_KIT := $(filter $(KIT_CELLS),$(SAMPLE))
CI := $(BUILD)/ci

# a cell whose model misses stands on signoff/pending as NAME:liberty:CELL/CORNER/present; it is still measured
# and written, but under $(BUILD)/left_out, outside the library that merge, signoff and the checks read
LEFT_OUT := $(sort $(shell sed -n 's|^[^ :]*:liberty:\([^/ ]*\)/$(CORNER)/present[[:space:]].*|\1|p' signoff/pending))

netlists = $(addprefix cells/,$(addsuffix .spice,$(1)))

# measure own cells (one netlist each), then kit cells (named cells of the kit's SPICE); $(1) own cells,
# $(2) kit cells, $(3) the measurement folder
measure = $(if $(1),$(NESA) measure $(call netlists,$(1)) --corner $(CORNER) --jobs $(JOBS) --out $(3) &&) \
  $(if $(2),$(NESA) measure $(KIT_SPICE) $(addprefix --cell ,$(2)) --corner $(CORNER) --jobs $(JOBS) --out $(3) &&) true

# write one Liberty file per measured cell; $(1) the measurement folder, $(2) the build folder, $(3) the cells
# measured, of which those in LEFT_OUT go to $(2)/left_out/CORNER
write_lib = $(NESA) lib --corner $(CORNER) --meas $(1) --out $(2)/lib/$(CORNER) \
  $(if $(filter $(LEFT_OUT),$(3)),$(addprefix --leave-out ,$(filter $(LEFT_OUT),$(3))) --left-out $(2)/left_out/$(CORNER))

.PHONY: all deps nesa test lib verify signoff sample verify-sample signoff-sample disable-check held-check \
  lone-driver-check diff-check held-record diff-check-all disable-check-all lone-driver-check-all held-check-all \
  mapping-check mapping-check-all timed-paths timed-paths-all kit-median kit-median-all check check-all doc doc-kit clean

all: lib

deps:
	bash scripts/deps.sh

$(BUILD)/CMakeCache.txt:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release

nesa: deps $(BUILD)/CMakeCache.txt
	cmake --build $(BUILD) -j $(JOBS)

test: nesa
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

# measure, write one Liberty file per cell, merge outside the per-cell folder
lib: nesa
	$(call measure,$(CELLS),$(KIT_CELLS),$(BUILD)/meas)
	$(call write_lib,$(BUILD)/meas,$(BUILD),$(CELLS) $(KIT_CELLS))
	$(NESA) merge --corner $(CORNER) --in $(BUILD)/lib/$(CORNER) --out $(BUILD)/lib/nesa__$(CORNER).lib

sample: nesa
	@test -n "$(SAMPLE)" || { echo "make: signoff/nesa.toml lists no cells"; exit 1; }
	@test "$(words $(SAMPLE))" = "$(words $(SAMPLE_OWN) $(SAMPLE_KIT))" || \
	  { echo "make: signoff/nesa.toml lists cells that are neither in cells/ nor in KIT_CELLS: $(filter-out $(CELLS) $(KIT_CELLS),$(SAMPLE))"; exit 1; }
	$(call measure,$(SAMPLE_OWN),$(SAMPLE_KIT),$(CI)/meas)
	$(call write_lib,$(CI)/meas,$(CI),$(SAMPLE))
	$(NESA) merge --corner $(CORNER) --in $(CI)/lib/$(CORNER) --out $(CI)/lib/nesa__$(CORNER).lib

# the own accuracy gate: written tables against direct runs at unseen points
verify: nesa
	$(NESA) verify --corner $(CORNER) --jobs $(JOBS)

verify-sample: nesa
	$(NESA) verify --corner $(CORNER) --jobs $(JOBS) --lib $(CI)/lib/$(CORNER) --meas $(CI)/meas --out $(CI)/verify

signoff:
	signoff run signoff/nesa_all.toml

signoff-sample:
	signoff run signoff/nesa.toml

# disable delays of the sample against plain ngspice decks (signoff does not simulate them)
disable-check: sample
	python3 scripts/disable_check.py --lib $(CI)/lib/$(CORNER)/*.lib --netlist 'cells/{cell}.spice' --netlist $(KIT_SPICE) --out $(CI)/disable_check

# stand-ins for the signoff arcs items that 'tool:' rows of signoff/pending hold
held-check:
	python3 scripts/held_items.py --report $(BUILD)/signoff/nesa/report.json --check-record signoff/held.csv \
	  --lib $(CI)/lib/$(CORNER)/*.lib --netlist 'cells/{cell}.spice' --netlist $(KIT_SPICE) --out $(CI)/held

# rewrite signoff/held.csv from the last signoff run of the sample
held-record:
	python3 scripts/held_items.py --report $(BUILD)/signoff/nesa/report.json --write-record signoff/held.csv

# a lone three-state driver timed in OpenSTA against ngspice: einv_own, and the kit's einvn_4 at the
# kit's first external load; $(1) the build folder of the library
lone_einvn_4 = python3 scripts/lone_driver.py $(1)/lone_driver/einvn_4 --liberty $(1)/lib/nesa__$(CORNER).lib \
  --netlist $(KIT_SPICE) --cell sky130_fd_sc_hd__einvn_4 --verilog sta/designs/lone_einvn_4.v --enable TE_B --enable-level 0 \
  --load 0.0005
lone-driver-check: sample
	python3 scripts/lone_driver.py $(CI)/lone_driver/einv_own --liberty $(CI)/lib/nesa__$(CORNER).lib \
	  --netlist cells/einv_own.spice --cell einv_own --verilog sta/designs/lone_einv_own.v --enable EN --enable-level 1
	$(call lone_einvn_4,$(CI))

# pins, functions and arcs of the sample's kit cells against the shipped Liberty
diff-check: sample
	$(NESA) diff $(CI)/lib/$(CORNER) $(KIT_LIBERTY) $(addprefix --cell ,$(filter-out $(LEFT_OUT),$(SAMPLE_KIT)))

# a small design mapped onto the merged library by Yosys and ABC, proved equal to its RTL and timed in OpenSTA
mapping-check: sample
	python3 scripts/mapping_check.py $(CI)/mapping --liberty $(CI)/lib/nesa__$(CORNER).lib --design sta/designs/alu4.v

# whole paths in OpenSTA on the merged library against ngspice on the flat transistor netlist
timed-paths: mapping-check
	python3 scripts/timed_paths.py $(CI)/timed_paths --liberty $(CI)/lib/nesa__$(CORNER).lib \
	  --mapped $(CI)/mapping/alu4_mapped.v --paths sta/paths.csv

# each kit cell's median error against the shipped tables, from signoff's reference table, held to the
# specification's 25 % on its own; $(1) the signoff configuration, $(2) its kit cells, $(3) the build folder
kit_median = python3 scripts/kit_medians.py $(BUILD)/signoff/$(1)/models/reference.$(CORNER).csv --name $(1) \
  --corner $(CORNER) $(addprefix --cell ,$(2)) --left-out $(3)/left_out/$(CORNER) --kit-liberty $(KIT_LIBERTY)
kit-median:
	$(call kit_median,nesa,$(SAMPLE_KIT),$(CI))

check: test sample verify-sample diff-check disable-check lone-driver-check mapping-check timed-paths signoff-sample \
  held-check kit-median

# the same own checks on the whole library that make builds
disable-check-all: lib
	python3 scripts/disable_check.py --lib $(BUILD)/lib/$(CORNER)/*.lib --netlist 'cells/{cell}.spice' --netlist $(KIT_SPICE) --out $(BUILD)/disable_check

lone-driver-check-all: lib
	python3 scripts/lone_driver.py $(BUILD)/lone_driver/einv_own --liberty $(BUILD)/lib/nesa__$(CORNER).lib \
	  --netlist cells/einv_own.spice --cell einv_own --verilog sta/designs/lone_einv_own.v --enable EN --enable-level 1
	$(call lone_einvn_4,$(BUILD))

diff-check-all: lib
	$(NESA) diff $(BUILD)/lib/$(CORNER) $(KIT_LIBERTY) $(addprefix --cell ,$(filter-out $(LEFT_OUT),$(KIT_CELLS)))

# no fault of signoff/nesa_all.toml reads a record, so the record of this run is written beside it
held-check-all:
	mkdir -p $(BUILD)/held
	python3 scripts/held_items.py --report $(BUILD)/signoff/nesa_all/report.json --name nesa_all \
	  --write-record $(BUILD)/held/record.csv
	python3 scripts/held_items.py --report $(BUILD)/signoff/nesa_all/report.json --name nesa_all \
	  --check-record $(BUILD)/held/record.csv \
	  --lib $(BUILD)/lib/$(CORNER)/*.lib --netlist 'cells/{cell}.spice' --netlist $(KIT_SPICE) --out $(BUILD)/held

mapping-check-all: lib
	python3 scripts/mapping_check.py $(BUILD)/mapping --liberty $(BUILD)/lib/nesa__$(CORNER).lib --design sta/designs/alu4.v

timed-paths-all: mapping-check-all
	python3 scripts/timed_paths.py $(BUILD)/timed_paths --liberty $(BUILD)/lib/nesa__$(CORNER).lib \
	  --mapped $(BUILD)/mapping/alu4_mapped.v --paths sta/paths.csv --paths sta/paths_all.csv

kit-median-all:
	$(call kit_median,nesa_all,$(KIT_CELLS),$(BUILD))

check-all: test lib verify diff-check-all disable-check-all lone-driver-check-all mapping-check-all timed-paths-all \
  signoff held-check-all kit-median-all

# reports in doc/: the stacks from the netlists; the arrangement proof and the error histograms from
# the measurements and verify runs of the whole library. RUN_COMMIT names the commit of those runs.
RUN_COMMIT ?= $(shell git describe --always --dirty)
doc:
	python3 scripts/stacks.py $(NESA) --kit-spice $(KIT_SPICE) $(addprefix --kit-cell ,$(KIT_CELLS)) > $(BUILD)/stacks.rst && \
	  mv $(BUILD)/stacks.rst doc/stacks.rst
	python3 scripts/arrangement.py $(BUILD)/meas/$(CORNER) "$(RUN_COMMIT)" > $(BUILD)/arrangement.rst && mv $(BUILD)/arrangement.rst doc/arrangement.rst
	python3 scripts/histograms.py $(BUILD)/verify/$(CORNER)/errors.csv --title "Every cell at $(CORNER): written tables against ngspice at unseen points" \
	  --summary doc/errors_own.csv --png doc/errors_own.png --report doc/errors_own.rst \
	  --run "make lib verify (nesa verify --corner $(CORNER))" --commit "$(RUN_COMMIT)"

# the kit cells' tables against the shipped ones, from the last signoff run of the whole library, their
# three_state_disable arcs, which signoff does not compare, from nesa's Liberty against the shipped one, and
# the per-cell gate of the kit-median check
doc-kit:
	python3 scripts/reference_histograms.py $(BUILD)/signoff/nesa_all/models/reference.$(CORNER).csv \
	  --lib $(BUILD)/lib/nesa__$(CORNER).lib --kit-liberty $(KIT_LIBERTY) \
	  --title "Kit cells at $(CORNER): nesa tables against the shipped tables" \
	  --summary doc/errors_kit.csv --png doc/errors_kit.png --report doc/errors_kit.rst \
	  --run "make check-all (signoff run signoff/nesa_all.toml)" --commit "$(RUN_COMMIT)" \
	  $(addprefix --cell ,$(KIT_CELLS)) --corner $(CORNER) --name nesa_all --left-out $(BUILD)/left_out/$(CORNER)

clean:
	rm -rf $(BUILD)
