# overdrive-audit: build, test and characterise

BUILD ?= build
CMAKE_BUILD := $(BUILD)/cmake
BINARY := $(CMAKE_BUILD)/overdrive-audit
JOBS ?= $(shell nproc)
SAMPLE ?= ci/sample.toml
COMMITTED ?= ci/committed.toml
CORNERS := $(notdir $(wildcard lib/*))
KIT_CORNERS := $(shell awk '/^name =/ {name = $$3} /^kit_tables =/ {print name}' grids/corners.toml | tr -d '"')

# ccache, where installed, serves every tree configured below the project root at the same depth, such as the fault
# builds in signoff's copy, so that they compile only what their patch touches
CCACHE := $(shell command -v ccache)
export CCACHE_BASEDIR := $(CURDIR)
CMAKE_FLAGS := -DCMAKE_BUILD_TYPE=Release "-DCMAKE_CXX_FLAGS_RELEASE=-O2 -DNDEBUG" \
  $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE))
TARGET ?= all

.PHONY: all deps build test audit reaudit libs sample paths findings clean

all: build

deps:
	@ci/install-packages.sh

# No debug information: it takes a third of the compile time on CI's two cores
build: deps
	cmake -S . -B $(CMAKE_BUILD) $(CMAKE_FLAGS)
	cmake --build $(CMAKE_BUILD) -j $(JOBS) --target $(TARGET)

test: build
	cd $(CMAKE_BUILD) && ctest -j $(JOBS) --output-on-failure

# The committed fragments under lib/, every table afresh, then each corner merged into build/lib. The gate reports
# go to doc/ beside the libraries they describe; the status is the audit's, so a table left out shows.
# With CORNER and CELLS (comma separated), those cells of one corner are audited one at a time, and each cell's
# library and gate report are written as soon as it is done, so a stop loses only the cell in hand.
CORNER ?=
CELLS ?=
audit: build
	@if [ -n "$(CELLS)" ]; then \
	  [ -n "$(CORNER)" ] || { echo "audit: CELLS needs a CORNER"; exit 2; }; \
	  status=0; \
	  for cell in $$(echo "$(CELLS)" | tr ',' ' '); do \
	    echo "audit: $$cell at $(CORNER)"; \
	    $(BINARY) audit --corner $(CORNER) --cells $$cell --out lib --jobs $(JOBS); code=$$?; \
	    [ $$code -eq 2 ] && exit 2; [ $$code -ne 0 ] && status=1; \
	    cp $(BUILD)/reports/constraint_gate_$(CORNER).md doc/constraint_gate_$(CORNER)_$$cell.md || status=1; \
	  done; \
	  exit $$status; \
	fi; \
	$(BINARY) audit --sample $(COMMITTED) --out lib --jobs $(JOBS); status=$$?; \
	  for report in $(BUILD)/reports/constraint_gate_*.md; do cp $$report doc/; done; \
	  $(MAKE) libs && exit $$status

# Committed libraries of one corner brought to the state histories, one cell at a time (flow/reaudit.sh): each
# cell's library goes to lib/ and its gate reports to doc/, and each step's runs and times to build/runs/CORNER_CELL
reaudit: build
	@[ -n "$(CORNER)" ] && [ -n "$(CELLS)" ] || { echo "reaudit: give CORNER and CELLS"; exit 2; }; \
	status=0; \
	for cell in $$(echo "$(CELLS)" | tr ',' ' '); do \
	  BINARY=$(BINARY) flow/reaudit.sh $(CORNER) $$cell $(JOBS); code=$$?; \
	  [ $$code -ge 2 ] && exit $$code; [ $$code -ne 0 ] && status=1; \
	done; \
	exit $$status

# The CI sample rebuilt under build/lib, which signoff's rebuilt check compares with lib/; constraint tables
# that the sample does not name are kept from lib/
sample: build
	$(BINARY) audit --sample $(SAMPLE) --out $(BUILD)/lib --keep-from lib

libs: build
	@for corner in $(CORNERS); do \
	  $(BINARY) merge --name overdrive_$$corner --out $(BUILD)/lib/overdrive_$$corner.lib lib/$$corner/*.lib || exit 1; \
	done

# Yosys mapping, OpenSTA timing and the SDF round trip of tests/cases/paths at every corner with libraries, and
# the timed-path gate against ngspice; reports go to build/reports/paths_CORNER.md and name PATHS_RUN. A corner
# that lacks a cell of ci/committed.toml is not timed, and each missing cell, or a kit corner without libraries,
# must stand on signoff/pending.
PATHS_RUN ?= make paths
paths: libs
	@for corner in $(CORNERS); do \
	  missing=""; \
	  for cell in $$(awk -v corner="\"$$corner\"" '$$1 == "corner" {take = ($$3 == corner)} take && $$1 == "cells" {gsub(/[][",=]/, " "); for (i = 2; i <= NF; i++) print $$i}' $(COMMITTED)); do \
	    [ -f lib/$$corner/$$cell.lib ] && continue; \
	    grep -q "^overdrive:liberty:$$cell/$$corner/present" signoff/pending || \
	      { echo "paths: $$cell has no library at $$corner and no row in signoff/pending"; exit 1; }; \
	    missing="$$missing $$cell"; \
	  done; \
	  if [ -n "$$missing" ]; then echo "paths: $$corner not timed, because it lacks$$missing (on signoff/pending)"; continue; fi; \
	  $(BINARY) paths --corner $$corner --library $(BUILD)/lib/overdrive_$$corner.lib --build $(BUILD) --run "$(PATHS_RUN)" || exit 1; \
	done; \
	for corner in $(KIT_CORNERS); do \
	  [ -d lib/$$corner ] && continue; \
	  grep -q "^overdrive:liberty:$$corner/present" signoff/pending || \
	    { echo "paths: kit corner $$corner has no libraries and no row in signoff/pending"; exit 1; }; \
	  echo "paths: $$corner not timed, because it has no libraries yet (it stands on signoff/pending)"; \
	done

# Findings against the kit's shipped tables for the libraries under LIBS, with their summary and histograms in
# FINDINGS; CI draws them from the sample with LIBS=build/lib
LIBS ?= lib
FINDINGS ?= $(BUILD)/findings
RUN ?= the libraries under $(LIBS)
findings: build
	$(BINARY) findings --libs $(LIBS) --out $(FINDINGS) --run "$(RUN)"

clean:
	rm -rf $(BUILD)
