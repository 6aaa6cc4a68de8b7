# quoterm: sign-off, tests and the Python environment

VENV := build/venv
BASE_PYTHON ?= python3
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/quoterm_input_stage.gds

.PHONY: all venv test layout layout-image signoff crossings lock clean

all: test signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# The drawn core, from the kit's PCells
layout: $(GDS)

$(GDS): layout/quoterm_input_stage.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd output=$@

# The committed picture of the drawn core, made from the GDS
layout-image: $(GDS)
	$(PYTHON_EXE) layout/render.py $(GDS) doc/images/quoterm_input_stage.png

# Every configuration in signoff/, whole. SIGNOFF OPEN still exits 0; FAIL exits 1.
signoff: venv layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Conditions that are not corners of the specification, outside CI; writes
# build/crossings/table.md, which doc/crossings.rst records
crossings: venv layout
	$(PYTHON) tools/crossings.py -j 8

lock:
	signoff lock

clean:
	rm -rf build
