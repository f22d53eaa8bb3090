SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
# every file that a rule makes is a target in its own right, so one that is deleted is made again
.NOTINTERMEDIATE:

# the library's cells, in the order of [library] cells of the signoff configuration
LIBRARY_CONFIG := signoff/thrycap.toml
LIBRARY_CELLS := $(shell awk -f src/library_cells.awk $(LIBRARY_CONFIG))
ifneq ($(.SHELLSTATUS),0)
$(error the library's cells could not be read from [library] cells of $(LIBRARY_CONFIG))
endif
CELLS := $(LIBRARY_CELLS)
# cells with their recipe, sessions and committed sweep report that the library does not write yet; the tests take
# them as the cells whose sweep report is committed, and CandidateCells.* holds the two in step
CANDIDATE_CELLS :=
SWEPT_CELLS := $(CELLS) $(CANDIDATE_CELLS)

KIT_CORNERS := tt_0p70v_25c ff_0p77v_0c ss_0p63v_100c
CORNERS ?= $(KIT_CORNERS)
# a fault build remakes only these
BUILD_CELLS ?= $(SWEPT_CELLS)
# the cells whose quadratic Latin hypercube models are judged at the held-out points (spec rows heldout and
# budget) and written at the predicted corners
PREDICTED_CELLS := DFFHQNx1 DFFASRHQNx1
# the corners that the kit lacks, predicted from the models; a fault build may leave them out
MODEL_CORNERS := ss_0p55v_125c ss_0p60v_m40c tt_0p60v_85c tt_0p80v_25c ff_0p85v_m40c ff_0p85v_125c
PREDICTED_CORNERS ?= $(MODEL_CORNERS)
SAMPLE_CORNER := tt_0p70v_25c
PREDICTED_SAMPLE_CORNER := tt_0p80v_25c
JOBS ?= $(shell nproc)

# a corner that has no rules here is refused by name before anything runs
ifneq ($(filter-out $(KIT_CORNERS),$(CORNERS)),)
$(error CORNERS names $(filter-out $(KIT_CORNERS),$(CORNERS)), which is not a corner of the kit ($(KIT_CORNERS)))
endif
ifneq ($(filter-out $(MODEL_CORNERS),$(PREDICTED_CORNERS)),)
$(error PREDICTED_CORNERS names $(filter-out $(MODEL_CORNERS),$(PREDICTED_CORNERS)), which is not a predicted corner ($(MODEL_CORNERS)))
endif

# the output of a command (1), written to a file of this run's own beside the target and moved into place whole,
# so that a killed run leaves no target and two runs never write one file; a failed run removes its own file only
# and, the target being precious, never one that another run moved into place
write_aside = partial=$@.partial.$$$$; trap 'rm -f "$$partial"' EXIT; $(1) > "$$partial"; mv "$$partial" $@

PROGRAM := build/cmake/thrycap
# ccache keeps the objects of unchanged sources under build/, so that a copy of the checkout in another folder (a
# signoff fault), which must configure and build the program afresh, compiles only the sources that differ
CCACHE := $(shell command -v ccache)
export CCACHE_DIR := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
# ccache keys an object on the locale too, and signoff's Python sets LC_CTYPE for the commands it runs, so every
# compile takes the C locale
BUILD_LOCALE := env LANG=C LC_ALL=C LC_CTYPE=C LC_MESSAGES=C
SOURCES := $(shell find src -name '*.cc' -o -name '*.h') CMakeLists.txt
TEST_SOURCES := $(shell find tests -name '*.cc' -o -name '*.h') tests/CMakeLists.txt
DECKS := $(wildcard decks/*.sp)

.PHONY: program liberty sweep idle-steps $(foreach cell,$(SWEPT_CELLS),idle-steps-$(cell)) surrogate models corners report study samples test test-miller check signoff pending candidate-cells clean

program: $(PROGRAM)

# a build folder copied from another checkout names that checkout's sources, so it is remade
$(PROGRAM): $(SOURCES)
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/cmake/CMakeCache.txt; then rm -rf build/cmake; fi
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE)) > /dev/null
	$(BUILD_LOCALE) cmake --build build/cmake -j $(JOBS) --target thrycap
	touch $@

# the kit files that each stage reads, as the program finds them under $PDK_ROOT and $FLOW_HOME; a stage follows
# the stamp of those roots as well, because the files of another kit may be older than what this one made
ifneq ($(filter-out clean pending candidate-cells,$(or $(MAKECMDGOALS),program)),)
include build/kit.mk
KIT_NETLIST += build/kit.roots
KIT_SESSION += build/kit.roots
KIT_LIBERTY += build/kit.roots
endif
.PRECIOUS: build/kit.mk
build/kit.mk: $(PROGRAM) build/kit.roots
	$(call write_aside,$(PROGRAM) kit)

# the kit's roots as named and as resolved, rewritten only when they change
KIT_ROOTS := PDK_ROOT=$(PDK_ROOT) ($(realpath $(PDK_ROOT))) FLOW_HOME=$(FLOW_HOME) ($(realpath $(FLOW_HOME)))
build/kit.roots: FORCE
	@mkdir -p $(@D)
	@echo '$(KIT_ROOTS)' | cmp -s - $@ || echo '$(KIT_ROOTS)' > $@

build/netlist/%.sp: cells/%.toml $(PROGRAM) $(KIT_NETLIST)
	$(PROGRAM) netlist $* $@

# the corners of the last session, rewritten only when they change
build/runs/%/corners: FORCE
	@mkdir -p $(@D)
	@echo '$(CORNERS)' | cmp -s - $@ || echo '$(CORNERS)' > $@

# a cell outside BUILD_CELLS keeps the records it has; a session with a failed point runs again
# a session reruns only the points that build/cache lacks, so a rebuilt program that writes the same decks runs no ngspice
define cell_rules
build/runs/$(1)/records.json: $(if $(filter $(1),$(BUILD_CELLS)),build/runs/$(1)/corners build/netlist/$(1).sp cells/$(1).toml $(DECKS) $(PROGRAM) $(KIT_SESSION) $(if $(wildcard build/runs/$(1)/failed),FORCE),| build/netlist/$(1).sp $(PROGRAM))
	$(PROGRAM) session $(1) --out build/runs/$(1) --cache build/cache $(addprefix --corner ,$(CORNERS))
endef
$(foreach cell,$(SWEPT_CELLS),$(eval $(call cell_rules,$(cell))))

# a predicted cell is judged against its committed sweep report at the predicted points too
build/liberty/%.lib: $(PROGRAM) $(KIT_LIBERTY) $(KIT_SESSION) $(DECKS)
	$(PROGRAM) liberty $(notdir $*) $(patsubst %/,%,$(dir $*)) $@ $(if $(filter $(notdir $*),$(PREDICTED_CELLS)),--predicted)

# a corner's cells (2), each from its session and committed sweep report, and a predicted cell from its
# training as well
define corner_rules
$(foreach cell,$(2),build/liberty/$(1)/$(cell).lib: build/runs/$(cell)/records.json reports/sweep/$(cell).md build/netlist/$(cell).sp cells/$(cell).toml $(if $(filter $(cell),$(PREDICTED_CELLS)),build/study/$(cell)/lhs/records.json)
)
# merged aside and moved, so that a killed merge leaves no library behind and two runs never share a partial file
.PRECIOUS: build/liberty/thrycap_$(1).lib
build/liberty/thrycap_$(1).lib: $(foreach cell,$(2),build/liberty/$(1)/$(cell).lib) src/liberty/merge.awk
	$$(call write_aside,awk -f src/liberty/merge.awk $(foreach cell,$(2),build/liberty/$(1)/$(cell).lib))
endef
$(foreach corner,$(KIT_CORNERS),$(eval $(call corner_rules,$(corner),$(CELLS))))
$(foreach corner,$(PREDICTED_CORNERS),$(eval $(call corner_rules,$(corner),$(PREDICTED_CELLS))))

liberty: $(foreach corner,$(CORNERS) $(PREDICTED_CORNERS),build/liberty/thrycap_$(corner).lib)

# the history walks and settled idles of every cell, each deck a run of its own, into the committed reports;
# the walks and idles cost more than CI can carry, so CI checks the reports' digests and reruns a sample
.PRECIOUS: build/sweep.mk
build/sweep.mk: $(PROGRAM)
	$(call write_aside,$(PROGRAM) sweep-decks $(SWEPT_CELLS))

define sweep_rules
$(foreach deck,$(SWEEP_DECKS_$(1)),build/sweep/$(1)/$(deck)/records.json: build/netlist/$(1).sp cells/$(1).toml $(DECKS) $(PROGRAM) $(KIT_SESSION) $(if $(wildcard build/sweep/$(1)/$(deck)/failed),FORCE)
	$(PROGRAM) sweep $(1) --deck $(deck) --out build/sweep/$(1)/$(deck) --cache build/cache
)
reports/sweep/$(1).md: $(foreach deck,$(SWEEP_DECKS_$(1)),build/sweep/$(1)/$(deck)/records.json) reports/sweep/$(1)_idle_steps.md build/runs/$(1)/records.json build/study/$(1)/lhs/records.json
	@mkdir -p $$(@D)
	$(PROGRAM) sweep-report $(1) $$@ $(if $(filter $(1),$(PREDICTED_CELLS)),--predicted)
# a cell without its idle trials has them run; make idle-steps-CELL runs them again
reports/sweep/$(1)_idle_steps.md: | build/netlist/$(1).sp $(PROGRAM)
	@mkdir -p $$(@D)
	$(PROGRAM) idle-steps $(1) $$@
endef
# the reports are sources to every other target, so their rules stand only for make sweep, or for the reports
# that a goal names
SWEEP_CELLS := $(if $(filter sweep,$(MAKECMDGOALS)),$(SWEPT_CELLS),$(patsubst reports/sweep/%.md,%,$(filter $(foreach cell,$(SWEPT_CELLS),reports/sweep/$(cell).md),$(MAKECMDGOALS))))
ifneq ($(SWEEP_CELLS),)
include build/sweep.mk
$(foreach cell,$(SWEEP_CELLS),$(eval $(call sweep_rules,$(cell))))
endif

sweep: $(foreach cell,$(SWEPT_CELLS),reports/sweep/$(cell).md)

# the trials that choose each recipe's idle_step_ns, committed beside the sweep reports; their decks do not
# change with the step, so only a change of the cell's netlist or stimulus calls for them again
idle-steps: $(foreach cell,$(SWEPT_CELLS),idle-steps-$(cell))
$(foreach cell,$(SWEPT_CELLS),$(eval idle-steps-$(cell): build/netlist/$(cell).sp $(PROGRAM) ; $(PROGRAM) idle-steps $(cell) reports/sweep/$(cell)_idle_steps.md))

# the surrogate study: each plan's training session and the held-out points; a set with a failed point runs again
STUDY_CELLS ?= $(CELLS)
PLANS := random lhs sobol
TRAINING_SEED := 20261219
HELDOUT_SEED := 7031

define study_rules
$(foreach plan,$(PLANS),build/study/$(1)/$(plan)/records.json: build/netlist/$(1).sp cells/$(1).toml $(DECKS) $(PROGRAM) $(KIT_SESSION) $(if $(wildcard build/study/$(1)/$(plan)/failed),FORCE)
	$(PROGRAM) train $(1) $(plan) --seed $(TRAINING_SEED) --out build/study/$(1)/$(plan) --cache build/cache
)
build/study/$(1)/heldout/records.json: build/netlist/$(1).sp cells/$(1).toml $(DECKS) $(PROGRAM) $(KIT_SESSION) $(if $(wildcard build/study/$(1)/heldout/failed),FORCE)
	$(PROGRAM) heldout $(1) --seed $(HELDOUT_SEED) --out build/study/$(1)/heldout
endef
$(foreach cell,$(SWEPT_CELLS),$(eval $(call study_rules,$(cell))))

surrogate: $(foreach cell,$(PREDICTED_CELLS),build/study/$(cell)/lhs/records.json build/study/$(cell)/heldout/records.json)

STUDY_REPORT ?= reports/surrogate.md
study: $(foreach cell,$(STUDY_CELLS),$(foreach set,$(PLANS) heldout,build/study/$(cell)/$(set)/records.json))
	$(PROGRAM) study $(STUDY_REPORT) $(STUDY_CELLS)

# the predicted corners against a direct session of each cell there, apart from make liberty
define corners_rules
build/corners/$(1)/records.json: build/netlist/$(1).sp cells/$(1).toml $(DECKS) $(PROGRAM) $(KIT_SESSION) $(if $(wildcard build/corners/$(1)/failed),FORCE)
	$(PROGRAM) session $(1) --out build/corners/$(1) $(addprefix --corner ,$(PREDICTED_CORNERS))
endef
$(foreach cell,$(CELLS),$(eval $(call corners_rules,$(cell))))

corners: $(foreach cell,$(STUDY_CELLS),build/study/$(cell)/lhs/records.json build/corners/$(cell)/records.json)
	$(PROGRAM) corners reports/corners.md $(STUDY_CELLS)

# EARLIER: a built checkout of an earlier commit, whose cost of a point is timed beside this one's
report: liberty
	$(PROGRAM) report reports/capacitance.md $(CELLS) $(addprefix --swept ,$(SWEPT_CELLS)) $(if $(EARLIER),--earlier $(EARLIER))

samples: liberty
	cp build/liberty/thrycap_$(SAMPLE_CORNER).lib liberty/thrycap_$(SAMPLE_CORNER).lib
	cp build/liberty/thrycap_$(PREDICTED_SAMPLE_CORNER).lib liberty/thrycap_$(PREDICTED_SAMPLE_CORNER).lib

TESTS := build/cmake/tests/unit_tests build/cmake/tests/sim_tests

# one build of both, because two builds in one tree under make -j would race
$(TESTS) &: $(PROGRAM) $(TEST_SOURCES)
	$(BUILD_LOCALE) cmake --build build/cmake -j $(JOBS) --target $(notdir $(TESTS))

test: $(TESTS)
	cd build/cmake && ctest --output-on-failure -j $(JOBS)

# the Miller testbench alone, run from this checkout's root
test-miller: build/cmake/tests/sim_tests
	build/cmake/tests/sim_tests --gtest_filter='MillerPart.*'

# the libraries and the held-out runs, in one make so that both cores take sessions
models: liberty surrogate

# the kit corners and the predicted corners are two configurations, because signoff judges every cell of a
# configuration at every corner of it; both run, and either failing fails the stage
SIGNOFF_CONFIGS := signoff/thrycap.toml signoff/thrycap_predicted.toml
signoff: models
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# an accuracy gate (a spec row or the kit reference) may never stand on the list
PENDING ?= signoff/pending
pending:
	@echo '--- $(PENDING)'
	@cat $(PENDING)
	@if grep -vE '^[[:space:]]*(#|$$)' $(PENDING) | awk '{print $$1}' | grep -E '^thrycap([-_][a-z]+)?:(spec|reference)(:|$$)'; then \
	  echo 'pending: an accuracy gate stands on $(PENDING)' >&2; exit 1; fi

# each stage with its time, as CI prints it
check:
	@for stage in test models signoff pending; do \
	  start=$$SECONDS; $(MAKE) --no-print-directory -j $(JOBS) $$stage; \
	  echo "check: $$stage took $$((SECONDS - start)) s"; done

candidate-cells:
	@echo $(CANDIDATE_CELLS)

clean:
	rm -rf build

FORCE:
