# overdrive-audit: build, test and characterise

BUILD ?= build
CMAKE_BUILD := $(BUILD)/cmake
BINARY := $(CMAKE_BUILD)/overdrive-audit
JOBS ?= $(shell nproc)
SAMPLE ?= ci/sample.toml
CORNERS := $(notdir $(wildcard lib/*))

.PHONY: all deps build test audit libs sample clean

all: build

deps:
	@ci/install-packages.sh

build: deps
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

test: build
	cd $(CMAKE_BUILD) && ctest -j $(JOBS) --output-on-failure

# The committed fragments under lib/, then each corner merged into build/lib
audit: build
	$(BINARY) audit --sample $(SAMPLE) --out lib
	$(MAKE) libs

# The same sample rebuilt under build/lib, which signoff's rebuilt check compares with lib/
sample: build
	$(BINARY) audit --sample $(SAMPLE) --out $(BUILD)/lib

libs: build
	@for corner in $(CORNERS); do \
	  $(BINARY) merge --name overdrive_$$corner --out $(BUILD)/lib/overdrive_$$corner.lib lib/$$corner/*.lib || exit 1; \
	done

clean:
	rm -rf $(BUILD)
