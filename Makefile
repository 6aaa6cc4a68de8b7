# quoterm: sign-off, tests and the Python environment

VENV := build/venv
BASE_PYTHON ?= python3
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv test signoff lock clean

all: test signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. SIGNOFF OPEN still exits 0; FAIL exits 1.
signoff: venv
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
