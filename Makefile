# ---------------------------------------------------------------------------
# Makefile : build and sign-off of the letloop gain block
# ---------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT

PYTHON  ?= /usr/bin/python3
DESIGN  := design/darlington.toml
LETLOOP := target/release/letloop
SOURCES := Cargo.toml $(wildcard Cargo.lock src/*.rs src/*/*.rs)

COMPARED := design/darlington.toml design/feedback_stage.toml

NETLIST := build/netlist/darlington.spice
GDS     := build/gds/darlington.gds
PEX     := build/pex/darlington.spice

.PHONY: all netlist gds pex tables compare wiring test unit kit clean

all: netlist gds

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

$(LETLOOP): $(SOURCES)
	cargo build --release --locked
	touch $@

netlist: $(NETLIST)
$(NETLIST): $(LETLOOP) $(DESIGN)
	$(LETLOOP) build $(DESIGN) --netlist-only

kit:
	@test -d $(KLAYOUT_PATH) || { echo "make: no IHP SG13G2 kit at $(KLAYOUT_PATH); set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }

# The kit's PCell library writes preprocessed code to a fixed name in the
# temporary folder, so concurrent runs (signoff builds its faults side by
# side) collide unless each build has its own TMPDIR.
build/cells/stamp: layout/pcells.py $(DESIGN) | $(LETLOOP) kit
	mkdir -p build/cells build/tmp
	TMPDIR=$$PWD/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) \
	    klayout -zz -r layout/pcells.py -rd nx="$$($(LETLOOP) cells $(DESIGN))" \
	    -rd rhigh="$$($(LETLOOP) cells --rhigh $(DESIGN))" -rd out=build/cells
	touch $@

gds: $(GDS)
$(GDS): $(LETLOOP) $(DESIGN) build/cells/stamp
	$(LETLOOP) build $(DESIGN)

pex: $(PEX)
$(PEX): $(GDS) $(NETLIST) layout/extract.sh
	layout/extract.sh

# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

# The committed tables are compared with these by signoff's rebuilt check.
tables: build/tables/stamp
build/tables/stamp: $(LETLOOP) | kit
	$(LETLOOP) characterize --pdk-root $(PDK_ROOT) --out build/tables --work build/characterize
	touch $@

# The Darlington on the schematic and on the extraction, at every corner
compare: $(LETLOOP) $(PEX) | kit
	$(LETLOOP) compare $(COMPARED) --pdk-root $(PDK_ROOT) --pex build/pex --cells build/cells \
	    --work build/compare --corners --jobs 2

# Wiring of the drawn block, held against the extraction
wiring: $(PEX)
	$(LETLOOP) wiring $(DESIGN) --check build/pex --work build/wiring

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

unit:
	@command -v $(PYTHON) > /dev/null || { echo "make: no Python at $(PYTHON); set PYTHON" >&2; exit 1; }
	cargo test --release --locked
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m unittest discover -s tests/pex -p 'test_*.py'

STAMP = @echo "$$(date -u +%T) $(1)"

# A test that leans on a file left in the temporary folder by an earlier run
# must fail here, so the unit tests get a new, empty TMPDIR.
test: kit
	$(call STAMP,unit tests in an empty TMPDIR)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(MAKE) unit && rm -rf $$scratch
	$(call STAMP,views)
	$(MAKE) all
	$(call STAMP,tables)
	$(MAKE) tables
	$(call STAMP,fallback extraction and pex check)
	layout/extract.sh --fallback
	signoff run signoff/darlington.toml --only pex
	$(call STAMP,extraction)
	layout/extract.sh
	@echo "extractor: $$(cat build/pex/extractor.txt)"
	$(call STAMP,comparison)
	$(MAKE) compare
	$(call STAMP,wiring against the extraction)
	$(LETLOOP) wiring $(DESIGN) --check build/pex --work build/wiring
	$(call STAMP,sign-off)
	signoff run signoff/darlington.toml
	$(call STAMP,sign-off done)

clean:
	rm -rf build
