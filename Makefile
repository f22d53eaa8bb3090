SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDARY:

CELLS := DFFHQNx1 DHLx1
KIT_CORNERS := tt_0p70v_25c ff_0p77v_0c ss_0p63v_100c
CORNERS ?= $(KIT_CORNERS)
# a fault build remakes only these
BUILD_CELLS ?= $(CELLS)
SAMPLE_CORNER := tt_0p70v_25c
JOBS ?= $(shell nproc)

PROGRAM := build/cmake/thrycap
SOURCES := $(shell find src tests -name '*.cc' -o -name '*.h') CMakeLists.txt tests/CMakeLists.txt
DECKS := $(wildcard decks/*.sp)

.PHONY: program liberty report samples test check signoff pending clean

program: $(PROGRAM)

# a build folder copied from another checkout names that checkout's sources, so it is remade
$(PROGRAM): $(SOURCES)
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/cmake/CMakeCache.txt; then rm -rf build/cmake; fi
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(JOBS)
	touch $@

build/netlist/%.sp: cells/%.toml $(PROGRAM)
	$(PROGRAM) netlist $* $@

# the corners of the last session, rewritten only when they change
build/runs/%/corners: FORCE
	@mkdir -p $(@D)
	@echo '$(CORNERS)' | cmp -s - $@ || echo '$(CORNERS)' > $@

build/runs/%/records.json: build/runs/%/corners build/netlist/%.sp cells/%.toml $(DECKS) $(PROGRAM)
	$(PROGRAM) session $* $(addprefix --corner ,$(CORNERS))

build/liberty/%.lib: $(PROGRAM)
	$(PROGRAM) liberty $(notdir $*) $(patsubst %/,%,$(dir $*)) $@

define corner_rules
$(foreach cell,$(CELLS),build/liberty/$(1)/$(cell).lib: build/runs/$(cell)/records.json
)
build/liberty/thrycap_$(1).lib: $(foreach cell,$(CELLS),build/liberty/$(1)/$(cell).lib) src/liberty/merge.awk
	awk -f src/liberty/merge.awk $(foreach cell,$(CELLS),build/liberty/$(1)/$(cell).lib) > $$@
endef
$(foreach corner,$(KIT_CORNERS),$(eval $(call corner_rules,$(corner))))

liberty: $(foreach corner,$(CORNERS),build/liberty/thrycap_$(corner).lib)

report: liberty
	$(PROGRAM) report reports/capacitance.md $(CELLS)

samples: liberty
	cp build/liberty/thrycap_$(SAMPLE_CORNER).lib liberty/thrycap_$(SAMPLE_CORNER).lib

test: program
	cd build/cmake && ctest --output-on-failure -j $(JOBS)

signoff: liberty
	signoff run signoff/thrycap.toml

pending:
	@echo '--- signoff/pending'
	@cat signoff/pending

check: test liberty signoff pending

clean:
	rm -rf build

FORCE:
