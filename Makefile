# serac-cells: `make` draws every layout and netlist, `make check` runs the tests and the sign-off.

SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all layouts extracted check test check-layout coupling sign-test tables decks pictures mc phase-rc startup startup-extracted core-drive signoff clean

all: layouts

# Packages the library imports (the dependencies in pyproject.toml) go into a virtual environment,
# because Debian's own python3 and others refuse pip installs (PEP 668). An active one
# (VIRTUAL_ENV) is used as it is, or else make creates build/venv; the library itself runs from
# this tree. Every recipe and what it starts (the sign-off's post scripts and fault copies, the
# tests' subprocesses) inherits VIRTUAL_ENV and finds the environment's python3 first on PATH.
VENV := $(or $(VIRTUAL_ENV),$(CURDIR)/build/venv)
export VIRTUAL_ENV := $(VENV)
export PATH := $(VENV)/bin:$(subst $(VENV)/bin:,,$(PATH))
PYTHON := $(VENV)/bin/python3
PYTHON_DEPS = numpy scipy jinja2 pytest 'klayout>=0.30,<0.31'

# Without its cache and version check pip keeps no files of its own under HOME. It still asks
# rustc for its version, and the rustup stand-in for rustc writes ~/.rustup/settings.toml when
# HOME is empty.
PIP_INSTALL = $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check

# A venv that failed half way (no ensurepip) is removed, so that the next make starts afresh.
$(CURDIR)/build/venv/pyvenv.cfg:
	python3 -m venv build/venv || { rm -rf build/venv; exit 1; }

# The marks of what is installed sit in the environment, so that one activated later gets its own.
.PHONY: build/.python-deps build/.plot-deps
build/.python-deps: $(VENV)/.serac-python-deps
build/.plot-deps: $(VENV)/.serac-plot-deps

$(VENV)/.serac-python-deps: pyproject.toml | $(VENV)/pyvenv.cfg
	$(PIP_INSTALL) $(PYTHON_DEPS)
	touch $@

# matplotlib draws the quantisation plot only, so the tests never need it
$(VENV)/.serac-plot-deps: pyproject.toml | $(VENV)/pyvenv.cfg
	$(PIP_INSTALL) matplotlib
	touch $@

layouts: build/.python-deps
	$(PYTHON) -m serac.build --gds build/gds --netlists build/netlists

check-layout: layouts
	$(PYTHON) -m serac.layout_check build/gds

# the flat netlists with wiring capacitance that the sign-off simulates, in build/extracted
extracted: layouts
	$(SIGNOFF) extract signoff/rotator.toml

coupling: extracted
	$(PYTHON) -m serac.coupling --netlists build/extracted --pending signoff/pending

# the sign of the first table step on the summing core, alone, for the faults that swap its axes
sign-test: build/.python-deps
	$(PYTHON) -m pytest -q tests/test_rotator_schematic.py -k first_step

# the generated code table and quantisation study, committed with their generators
tables: build/.python-deps build/.plot-deps
	$(PYTHON) -m serac.rotator.table
	$(PYTHON) -m serac.rotator.study

# the core's sign-off decks, written again from the code table and committed with their generator
decks: build/.python-deps
	$(PYTHON) -m serac.rotator.decks

# the 500-sample form of the mismatch rows ipe_max_mismatch and dpe_max_mismatch, outside CI;
# the worst sample of each figure is in build/mc/spec/table.md
MC_SAMPLES ?= 500
mc: layouts
	$(SIGNOFF) sim signoff/rotator.toml phase --corner tt --samples $(MC_SAMPLES) --out build/mc

# the phase bench at tt on the rc extraction of the core, whose figures stand beside the sign-off's
phase-rc: layouts
	$(SIGNOFF) sim signoff/rotator.toml phase --corner tt --samples 0 -D core_parasitics=rc --out build/phase_rc

# the comparator's start-up from a 1 us ramp of VDD and IREF and from either extreme state of its
# duty loops, at tt, ss_cold_low and ff_hot_high, outside CI; startup-extracted starts the drawn
# cell at tt
startup: build/.python-deps
	$(PYTHON) -m serac.comparator.startup build/startup

startup-extracted: extracted
	$(PYTHON) -m serac.comparator.startup build/startup_extracted --extracted

# the extracted core driving the extracted comparator at its smallest table entry, at tt and at
# the two extreme points, and at tt at entries 1 and 5, outside CI: a case takes 48 minutes to
# more than 100 minutes of one core, and the cases run side by side
CORE_DRIVE_JOBS ?= 5
core-drive: extracted
	$(PYTHON) -m serac.comparator.core_drive build/core_drive --jobs $(CORE_DRIVE_JOBS)

# the layout pictures of the design notes, committed and drawn again by this target
pictures: layouts
	$(PYTHON) -m serac.picture build/gds/rotator_core.gds doc/rotator_core.png
	$(PYTHON) -m serac.picture build/gds/cml2cmos.gds doc/cml2cmos.png --width 400

test: extracted
	$(PYTHON) -m pytest -q

signoff: layouts
	$(SIGNOFF) run signoff/rotator.toml

# The tests run beside the sign-off, because pytest runs one simulation at a time and would
# leave the second core of a two-core CI machine idle.
check:
	$(MAKE) --jobs=2 --output-sync=target test coupling signoff

clean:
	rm -rf build
