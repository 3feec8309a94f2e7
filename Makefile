# OPCRAB — charge pump, PFD and bias for SKY130 at 1.2 V.
#   make            characterise at the typical corner, print the table, write
#                   build/datasheet/datasheet.md (the committed one is left alone)
#   make check      all tests (what CI runs); prints the unmet list, ends "N passed, N failed"
#   make signoff    every bench over the full 5x3x3 corner grid
#   make datasheet  docs/datasheet.md from a complete `make check` result set
#   make release    deliverable views to build/release/; refused while spec/unmet.tcl holds a row
#   make layout     every cell: GDS, LEF, DRC, LVS, extraction (mk/layout.mk)
#   make profile    CPU seconds of the last make check: tests, deck runs, largest decks
#                   (BASE=dir: against another run's build/cost)
# `make`, `make signoff` and `make check` exit non-zero when a row fails that
# is not on spec/unmet.tcl.
TCLSH ?= tclsh
T ?= *

.PHONY: all envcheck analysis characterise check profile signoff layout datasheet release clean
all: envcheck analysis characterise

envcheck:
	@$(TCLSH) tools/envcheck.tcl

analysis: envcheck
	@$(TCLSH) analysis/loop.tcl

# the datasheet is written even when a row fails; the exit code tells
characterise: envcheck
	@rc=0; $(TCLSH) tools/characterise.tcl typ || rc=$$?; \
	$(TCLSH) tools/datasheet.tcl -o build/datasheet/datasheet.md || rc=$$?; exit $$rc

check: envcheck
	@$(TCLSH) tools/run_tests.tcl '$(T)'

# the cost of the last make check (build/cost/, tools/cost.tcl)
profile:
	@$(TCLSH) tools/profile.tcl $(if $(BASE),-base $(BASE))

signoff: envcheck analysis
	@$(TCLSH) tools/characterise.tcl full

# from the results of a complete make check, untouched since (no bench run
# in between: the release mode refuses when a result is newer than run.info)
datasheet:
	@$(TCLSH) tools/plots.tcl
	@$(TCLSH) tools/datasheet.tcl -o docs/datasheet.md -release 1

release: envcheck
	@$(TCLSH) tools/release.tcl

include mk/layout.mk

clean:
	rm -rf build
