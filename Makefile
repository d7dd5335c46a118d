# channelbridge: cells, views and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

# A cell is built once its generator input is committed beside its CDL.
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.toml))))
CONFIG := signoff/chb_ref.toml

BUILD_CELLS := $(addprefix build-,$(CELLS))
DRC_CELLS := $(addprefix drc-,$(CELLS))
WIDTH_CELLS := $(addprefix widths-,$(CELLS))

.PHONY: all lef test drc widths clean $(BUILD_CELLS) $(DRC_CELLS) $(WIDTH_CELLS)

all: $(BUILD_CELLS)

# The generator runs every time, so that a patched copy of the tree always
# remakes its views instead of keeping the old ones in build/.
$(BUILD_CELLS): build-%:
	$(PYTHON) -m cellgen.build $*

lef: all
	mkdir -p lef
	$(if $(CELLS),cp $(CELLS:%=build/lef/%.lef) lef/)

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
