# OPCRAB layout flow (tools/layout.tcl).  Included by the Makefile.
#   make layout                 every cell with a generator, then the top
#   make -j8 layout             the same, cells in parallel
#   make layout CELLS='cp pfd'  selected cells
#   make layout-rings           guard-ring check only (on existing layouts)
# Each cell: generate, Magic DRC, KLayout DRC, extraction + netgen LVS,
# finger check, guard-ring check, R+C PEX (docs/layout.md).  The top opcrab
# is laid out flat from the cells' schematics, so it does not wait for them.
LAYOUT_CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tcl))))
LAYOUT_CELLS := $(foreach c,$(LAYOUT_CELLS),$(if $(wildcard cells/$(c)/$(c).tcl),$(c)))
CELLS ?= $(LAYOUT_CELLS)

.PHONY: layout layout-rings $(addprefix layout-,$(CELLS))
layout: $(addprefix layout-,$(CELLS))

$(addprefix layout-,$(CELLS)): layout-%:
	@$(TCLSH) tools/layout.tcl $*

layout-rings:
	@rc=0; for c in $(CELLS); do $(TCLSH) tools/check_guardrings.tcl $$c || rc=1; done; exit $$rc
