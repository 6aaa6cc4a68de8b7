# quoterm: sign-off, tests and the Python environment

VENV := build/venv
BASE_PYTHON ?= python3
# scipy 1.18.1 needs 3.12; numpy and matplotlib need 3.11
PYTHON_MIN := 3.12
PYTHON := $(VENV)/bin/python
# The venv is built by an interpreter found without the venv's own bin on PATH
SYSTEM_PATH := $(PATH)
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Every block with a layout script under layout/
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/quoterm_*.py))
GDS := $(BLOCKS:%=build/gds/%.gds)

.PHONY: all venv test layout extract layout-image sim signoff crossings datasheet datasheet-table lock clean

all: test signoff

venv: $(VENV)/installed

# A venv that fails to build is removed, and every build starts from an empty
# folder, because a venv half built by another interpreter cannot be repaired in place.
$(VENV)/installed: requirements.txt
	@base=$$(PATH='$(SYSTEM_PATH)' command -v $(BASE_PYTHON)) || { \
	  echo "make venv: no $(BASE_PYTHON) on PATH; give one with BASE_PYTHON=" >&2; exit 1; }; \
	if ! $$base -c 'import sys; sys.exit(sys.version_info[:2] < tuple(map(int, sys.argv[1].split("."))))' $(PYTHON_MIN); then \
	  echo "make venv: $$base is Python $$($$base -c 'import platform; print(platform.python_version())'), and the pinned" \
	    "requirements need Python $(PYTHON_MIN) or later; run make venv BASE_PYTHON=/usr/bin/python3.13 (or any $(PYTHON_MIN)+)" >&2; \
	  exit 1; \
	fi; \
	rm -rf $(VENV); \
	echo "$$base -m venv $(VENV)"; \
	if ! { $$base -m venv $(VENV) && $(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt; }; then \
	  rm -rf $(VENV); \
	  echo "make venv: the install failed, so $(VENV) was removed" >&2; \
	  exit 1; \
	fi
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# The drawn blocks, from the kit's PCells
layout: $(GDS)

# The kit's PCell library writes and then deletes a preprocessed module under
# the temporary folder by a fixed name, so two KLayout runs at once can take
# it from each other: each run gets a temporary folder of its own.
build/gds/%.gds: layout/%.py layout/draw.py
	@echo "klayout -zz -r $< -rd output=$@"
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r $< -rd output=$@; status=$$?; rm -rf $$tmp; exit $$status

# Magic's extraction of each drawn block, from the block's own configuration,
# and the same netlist with its parallel fingers merged, which the whole block's
# configuration simulates. Plain python3 runs the merge, because a fault's copy
# of the project has no venv.
EXTRACTED := $(BLOCKS:%=build/extracted/%.merged.spice)
extract: $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds signoff/%.toml spice/%.spice quoterm/fingers.py
	signoff extract signoff/$*.toml $*
	python3 -m quoterm.fingers build/extracted/$*.spice spice/$*.spice $@

# The committed pictures of the drawn blocks, made from their GDS
layout-image: $(GDS)
	for block in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/render.py build/gds/$$block.gds doc/images/$$block.png || exit 1; \
	done

# Every configuration in signoff/, whole. SIGNOFF OPEN still exits 0; FAIL exits 1.
# Each drawn block's own configuration is small, so each runs on one core
# beside the whole block's, which takes every core, each with a temporary
# folder of its own under build/tmp for the KLayout runs of its faults; each writes
# its own log in build/logs. The whole block's prints as it runs, the others
# once all are done.
WHOLE := signoff/quoterm.toml
TEMPORARY := $(abspath build/tmp)
BESIDE := $(filter-out $(WHOLE),$(CONFIGS))
signoff: venv extract
	@rm -rf $(TEMPORARY); mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(BESIDE); do \
	  name=$$(basename $$config .toml); mkdir -p $(TEMPORARY)/$$name; \
	  TMPDIR=$(TEMPORARY)/$$name signoff run -j 1 $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(WHOLE)"; \
	rm -f build/logs/failed; \
	mkdir -p $(TEMPORARY)/whole; \
	{ TMPDIR=$(TEMPORARY)/whole signoff run $(WHOLE) 2>&1 || touch build/logs/failed; } | tee build/logs/$$(basename $(WHOLE) .toml).log; \
	test ! -e build/logs/failed || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE); do \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# One bench of one configuration, with the venv's python3 on PATH for the
# command benches: make sim BENCH=model CORNER=ss_hot
CONFIG ?= signoff/quoterm.toml
CORNER ?= tt
SAMPLES ?= 0
JOBS ?= 2
OUT ?= build/sim/$(BENCH)
ifneq ($(filter sim,$(MAKECMDGOALS)),)
ifndef BENCH
$(error make sim: name the bench, as in make sim BENCH=model CORNER=ss_hot)
endif
endif
sim: venv extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out $(OUT)

# Conditions that are not corners of the specification, outside CI; writes
# build/crossings/table.md, which doc/crossings.rst records
crossings: venv extract
	$(PYTHON) tools/crossings.py -j 8

# Offset trim yield: the offset_pairs bench over 30 samples at each corner,
# then 1000 seeds a corner drawn from the block shares; writes
# build/yield/yield.md and build/yield/contributors.json
.PHONY: yield
YIELD_JOBS ?= 2
yield: venv extract
	signoff sim -j $(YIELD_JOBS) --out build/yield/runs --samples 30 \
	  --corner tt,ss_hot,ss_hot_wcs,ss_cold,ff_cold signoff/quoterm.toml offset_pairs
	$(PYTHON) -m quoterm.offset_yield

# Curves in doc/images/datasheet_*.png, Touchstone files and key figures in
# build/datasheet, from one run of the benches; then the model's error budget
# and its sweep over temperature in build/budget
datasheet: venv extract build/yield/contributors.json
	$(PYTHON) tools/datasheet.py
	$(PYTHON) tools/budget.py

build/yield/contributors.json:
	$(MAKE) yield

# The datasheet's table of rows, from the values that make signoff left
datasheet-table: venv
	$(PYTHON) tools/rows_table.py

lock:
	signoff lock

clean:
	rm -rf build
