PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := $(shell $(PYTHON) -m louver list)
ifeq ($(strip $(CELLS)),)
$(error python -m louver list gave no cells)
endif

SOURCES := $(wildcard louver/*.py louver/*/*.py designs/*.py)
VIEWS := $(foreach cell,$(CELLS),build/spice/$(cell).spice build/gds/$(cell).gds build/lef/$(cell).lef)

.PHONY: all test lock signoff ringcheck prelayout clean

all: build/louver.gds

# one run writes all three views of a cell
build/spice/%.spice build/gds/%.gds build/lef/%.lef: $(SOURCES)
	$(PYTHON) -m louver build $*

build/louver.gds: $(VIEWS)
	$(PYTHON) -m louver merge

# the tests run on every core, each in its own folder
test: all
	$(PYTHON) -m pytest -q -n $(shell nproc)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	signoff run signoff/controller.toml

# the benches on the schematics at the three corners, before extraction; both run even when
# the first misses a row
prelayout: all
	status=0; \
	signoff sim signoff/controller.toml sweep --schematic --samples 0 || status=1; \
	signoff sim signoff/controller.toml step --schematic --samples 0 || status=1; \
	exit $$status

ringcheck: all
	$(PYTHON) -m louver ringcheck $(foreach cell,$(CELLS),build/gds/$(cell).gds)

clean:
	rm -rf build
