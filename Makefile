# nesa: build, characterise every cell, sign off
#   make          build nesa, characterise every cell at CORNER, merge the library
#   make check    unit tests, characterisation, nesa verify, signoff run

CORNER ?= tt
JOBS ?= $(shell nproc)
BUILD ?= build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

NESA := $(BUILD)/nesa
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.spice))))
NETLISTS := $(addprefix cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps nesa test lib verify check signoff doc clean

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
	$(NESA) measure $(NETLISTS) --corner $(CORNER) --jobs $(JOBS)
	$(NESA) lib --corner $(CORNER) --out $(BUILD)/lib/$(CORNER)
	$(NESA) merge --corner $(CORNER) --in $(BUILD)/lib/$(CORNER) --out $(BUILD)/lib/nesa__$(CORNER).lib

# the own accuracy gate: written tables against direct runs at unseen points
verify: nesa
	$(NESA) verify --corner $(CORNER) --jobs $(JOBS)

signoff:
	signoff run signoff/nesa.toml

check: test lib verify signoff

# reports in doc/: the stacks from the netlists, the arrangement proof from the measurements
doc:
	python3 scripts/stacks.py $(NESA) > doc/stacks.rst
	python3 scripts/arrangement.py $(BUILD)/meas/$(CORNER) > doc/arrangement.rst

clean:
	rm -rf $(BUILD)
