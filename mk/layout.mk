# OPCRAB layout flow (tools/layout.tcl).  Included by the Makefile.
#   make layout                 every cell with a generator, then the top
#   make layout CELLS='cp pfd'  selected cells
LAYOUT_CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tcl))))
LAYOUT_CELLS := $(filter-out opcrab,$(foreach c,$(LAYOUT_CELLS),$(if $(wildcard cells/$(c)/$(c).tcl),$(c)))) \
                $(if $(wildcard cells/opcrab/opcrab.tcl),opcrab)
CELLS ?= $(LAYOUT_CELLS)

.PHONY: layout layout-rings
layout:
	@rc=0; for c in $(CELLS); do $(TCLSH) tools/layout.tcl $$c || rc=1; done; exit $$rc

layout-rings:
	@rc=0; for c in $(CELLS); do $(TCLSH) tools/check_guardrings.tcl $$c || rc=1; done; exit $$rc
