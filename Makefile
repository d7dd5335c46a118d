# channelbridge: cells, views and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

# A cell is built once its generator input is committed beside its CDL.
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.toml))))
CONFIG := signoff/chb_ref.toml

BUILD_CELLS := $(addprefix build-,$(CELLS))
DRC_CELLS := $(addprefix drc-,$(CELLS))
WIDTH_CELLS := $(addprefix widths-,$(CELLS))

# The Verilog's specify block comes from the typical library.
TYPICAL_LIB := lib/chb_ref_typ_1p20V_25C.lib

.PHONY: all cells extract char lef lib datasheets pinaccess test drc widths clean \
	$(BUILD_CELLS) $(DRC_CELLS) $(WIDTH_CELLS)

all: char

cells: $(BUILD_CELLS)

# The generator runs every time, so that a patched copy of the tree always
# remakes its views instead of keeping the old ones in build/.
$(BUILD_CELLS): build-%:
	$(PYTHON) -m cellgen.build $*

# Characterise the netlists that signoff extracts, as signoff's arcs check simulates them.
extract: cells
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

char: extract
	$(PYTHON) -m char $(CONFIG)

lef: cells
	mkdir -p lef
	$(if $(CELLS),cp $(CELLS:%=build/lef/%.lef) lef/)

lib: char
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(foreach cell,$(CELLS),$(PYTHON) -m char.specify $(TYPICAL_LIB) cells/$(cell)/$(cell).v --cell $(cell) &&) true

# The datasheets name the commit they were made at, so make them from a committed tree.
datasheets: char
	$(foreach cell,$(CELLS),$(PYTHON) -m char.datasheet $(CONFIG) $(cell) &&) true

pinaccess: cells
	$(PYTHON) -m pinaccess $(CELLS:%=build/gds/%.gds) --out reports/pin_access.md

# Print the pending list whatever the verdict, then pass signoff's exit status on.
test:
	$(PYTHON) -m pytest -q tests
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# The designer's DRC loop stays out of all, so that a planted layout fault
# reaches signoff instead of stopping the build.
drc: $(DRC_CELLS)

$(DRC_CELLS): drc-%: build-%
	$(PYTHON) -m cellgen.drc $*

widths: $(WIDTH_CELLS)

$(WIDTH_CELLS): widths-%:
	$(PYTHON) -m cellgen.widths $*

clean:
	rm -rf build
