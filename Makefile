# serac-cells: `make` draws every layout and netlist, `make check` runs the tests and the sign-off.

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all layouts extracted check test check-layout coupling signoff clean

all: layouts

# Packages the library imports (the dependencies in pyproject.toml), installed once into the
# running interpreter; the library itself runs from this tree. Without its cache and version
# check pip keeps no files of its own under HOME. It still asks rustc for its version, and the
# rustup stand-in for rustc writes ~/.rustup/settings.toml when HOME is empty.
PYTHON_DEPS = numpy scipy jinja2 pytest 'klayout>=0.30,<0.31'

build/.python-deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_DEPS)
	mkdir -p build && touch $@

layouts: build/.python-deps
	$(PYTHON) -m serac.build --gds build/gds --netlists build/netlists

check-layout: layouts
	$(PYTHON) -m serac.layout_check build/gds

# the flat netlists with wiring capacitance that the sign-off simulates, in build/extracted
extracted: layouts
	$(SIGNOFF) extract signoff/rotator.toml

coupling: extracted
	$(PYTHON) -m serac.coupling --netlists build/extracted --pending signoff/pending

test: extracted
	$(PYTHON) -m pytest -q

signoff: layouts
	$(SIGNOFF) run signoff/rotator.toml

check: test coupling signoff

clean:
	rm -rf build
