PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
SIGNOFF ?= signoff
CONFIG := signoff/pa.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup gds drc lvs pex unit test clean

all: gds
	$(SIGNOFF) run $(CONFIG)

# SET-UP
setup: $(STAMP)

# The venv is made afresh whenever requirements.txt changes.
$(STAMP): requirements.txt
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { \
	  echo "akelay needs Python 3.11 as '$(PYTHON3)', found: $$($(PYTHON3) --version 2>&1)" >&2; \
	  echo "run make PYTHON3=/path/to/python3.11" >&2; exit 1; }
	$(PYTHON3) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

# LAYOUT
# Always regenerated, because sign-off plants its faults by patching akelay/ and calling make gds.
gds: $(STAMP)
	$(PYTHON) -m akelay block pa_core --out build/pa_core

# SIGN-OFF
drc lvs pex: gds
	$(SIGNOFF) run $(CONFIG) --only $@

# TESTS
unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The pending list is printed even when sign-off fails, and the run's exit status is kept.
test: unit
	$(MAKE) --no-print-directory gds
	@status=0; echo "$(SIGNOFF) run $(CONFIG)"; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$status

clean:
	rm -rf build
