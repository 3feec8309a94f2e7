# OPCRAB — charge pump, PFD and bias for SKY130 at 1.2 V.
#   make          characterise at the typical corner and print the table
#   make check    all tests (what CI runs); ends "N passed, N failed"
#   make signoff  every bench over the full 5x3x3 corner grid
#   make postlayout  the block benches on the extracted layout (tests/signoff)
TCLSH ?= tclsh
T ?= *

.PHONY: all envcheck analysis characterise check signoff postlayout layout datasheet clean
all: envcheck analysis characterise datasheet

envcheck:
	@$(TCLSH) tools/envcheck.tcl

analysis: envcheck
	@$(TCLSH) analysis/loop.tcl

characterise: envcheck
	@$(TCLSH) tools/characterise.tcl typ

check: envcheck
	@$(TCLSH) tools/run_tests.tcl '$(T)'

signoff: envcheck analysis
	@$(TCLSH) tools/characterise.tcl full

postlayout: envcheck layout
	@$(TCLSH) tools/run_tests.tcl -dir tests/signoff '$(T)'

datasheet:
	@$(TCLSH) tools/datasheet.tcl

include mk/layout.mk

clean:
	rm -rf build
