# channelbridge: cells, views and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
JOBS ?= $(shell nproc)

# A cell is built once its generator input is committed beside its CDL.
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.toml))))
CONFIGS := signoff/chb_ref.toml signoff/chb.toml

BUILD_CELLS := $(addprefix build-,$(CELLS))
DRC_CELLS := $(addprefix drc-,$(CELLS))
WIDTH_CELLS := $(addprefix widths-,$(CELLS))
ROUTE_CELLS := $(addprefix routes-,$(CELLS))

.PHONY: all cells extract char block block-flow lef lib datasheets pinaccess test drc widths routes clean \
	$(BUILD_CELLS) $(DRC_CELLS) $(WIDTH_CELLS) $(ROUTE_CELLS)

all: char block

# A line with the time at the start and end of each stage, from which CI's log gives each stage's wall time.
stamp = echo "stage $(1) $(2) $$(date +%s)"

# Each cell's z3 question runs on one core, so the cells build side by side.
cells:
	$(MAKE) -j$(JOBS) $(BUILD_CELLS)

# The generator runs every time, so that a patched copy of the tree always
# remakes its views instead of keeping the old ones in build/.
$(BUILD_CELLS): build-%:
	@$(call stamp,build-$*,start)
	$(PYTHON) -m cellgen.build $*
	@$(call stamp,build-$*,end)

# Characterise the netlists that signoff extracts, as signoff's arcs check simulates them.
extract: cells
	for config in $(CONFIGS); do $(call stamp,extract-$$config,start); \
		$(SIGNOFF) extract $$config || exit 1; $(call stamp,extract-$$config,end); done

char: extract
	for config in $(CONFIGS); do $(call stamp,char-$$config,start); \
		$(PYTHON) -m char $$config || exit 1; $(call stamp,char-$$config,end); done

# The reference row, placed and routed by OpenROAD-flow-scripts from scratch
# every time, since the flow does not know that our GDS and LEF can change.
BLOCK_RESULTS := $(CURDIR)/build/block/refrow
BLOCK_WORK := $(CURDIR)/build/block/work

block: cells
	$(MAKE) block-flow

block-flow:
	@$(call stamp,block-refrow,start)
	rm -rf $(BLOCK_RESULTS) $(BLOCK_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/refrow/config.mk \
		WORK_HOME=$(BLOCK_WORK) RESULTS_DIR=$(BLOCK_RESULTS) LOG_DIR=$(BLOCK_WORK)/logs \
		REPORTS_DIR=$(BLOCK_WORK)/reports OBJECTS_DIR=$(BLOCK_WORK)/objects NUM_CORES=$$(nproc)
	@$(call stamp,block-refrow,end)

lef: cells
	mkdir -p lef
	$(if $(CELLS),cp $(CELLS:%=build/lef/%.lef) lef/)

lib: char
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(foreach config,$(CONFIGS),$(PYTHON) -m char.specify $(config) &&) true

# The datasheets name the commit they were made at, so make them from a committed tree.
datasheets: char
	$(PYTHON) -m char.datasheet signoff/chb_ref.toml
	$(PYTHON) -m char.datasheet signoff/chb.toml --beside signoff/chb_ref.toml:chb_lsup_dcvs_1

pinaccess: block
	$(PYTHON) -m pinaccess $(CELLS:%=build/gds/%.gds) --out reports/pin_access.md
	PIN_ACCESS_ODB=build/block/refrow/5_route.odb PIN_ACCESS_OUT=build/block/refrow/pin_access_openroad.json \
		$(OPENROAD) -python -no_init -exit block/pin_access_openroad.py
	$(PYTHON) block/compare_pin_access.py build/block/refrow/pin_access_openroad.json --out reports/pin_access_block.md

# Sign off every configuration, print the pending list whatever the verdicts,
# and fail when any configuration failed. The generator input commits each
# pin's access points, and the independent checker confirms them on each built cell.
test:
	@$(call stamp,pytest,start)
	$(PYTHON) -m pytest -q tests
	@$(call stamp,pytest,end)
	$(PYTHON) -m pinaccess $(CELLS:%=build/gds/%.gds) --out build/pin_access.md --fail hard \
		--committed 'cells/{cell}/{cell}.toml'
	status=0; for config in $(CONFIGS); do $(call stamp,signoff-$$config,start); \
		$(SIGNOFF) run $$config || status=1; $(call stamp,signoff-$$config,end); done; \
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

# The design-time search of each cell's routes at its committed width, written into its generator input.
routes: $(ROUTE_CELLS)

$(ROUTE_CELLS): routes-%:
	$(PYTHON) -m cellgen.routes $* --write

clean:
	rm -rf build
