PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
SIGNOFF ?= signoff
CONFIG := signoff/pa.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup gds current terminals rings extracted drc lvs pex unit test clean

all: current extracted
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
	$(PYTHON) -m akelay block bias_gen --out build/bias_gen

# CURRENT DENSITY of every drawn path at the full-drive currents of pa_tran (tools/pa_tran_currents.py);
# items that may fail stand in signoff/pending
current: gds
	$(PYTHON) -m akelay check current build/pa_core --pending signoff/pending --currents views/pa_core.currents.json

# Series resistance of each HBT terminal out to its port, which extraction leaves out
terminals: gds
	$(PYTHON) -m akelay check terminals build/pa_core --json build/pa_core.terminals.json

# GUARD RINGS that every device of the layout needs, found from the devices themselves; pa_core rings its
# transistors only, and RT, RS and RD sit outside the ring
rings: gds
	$(PYTHON) -m akelay check rings build/bias_gen
	$(PYTHON) -m akelay check rings build/pa_core --devices hbt,mos

# EXTRACTED NETLIST that the benches simulate: Magic's RC extraction with the series resistance of every
# HBT terminal added, because Magic gives the wires to an npn13G2v none (signoff/pending, npn_wires)
extracted: terminals
	$(SIGNOFF) extract $(CONFIG) pa_core -D netlist=
	$(PYTHON) -m akelay netlist series build/extracted/pa_core.spice build/pa_core.terminals.json \
	  --out build/pa_core.series.spice

# SIGN-OFF
drc lvs: gds
	$(SIGNOFF) run $(CONFIG) --only $@

# pex reads the project's own extraction, so it is remade first
pex: extracted
	$(SIGNOFF) run $(CONFIG) --only $@

# TESTS
unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The pending list is printed even when sign-off fails, and the run's exit status is kept.
# A missing or unreadable list fails the target, because the open items are then unknown. gds comes first,
# so that the tests find the PCells that it made.
test: gds unit
	$(MAKE) --no-print-directory current rings extracted
	@status=0; echo "$(SIGNOFF) run $(CONFIG)"; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; \
	if [ -f signoff/pending ] && cat signoff/pending; then :; else \
	  echo "make test: signoff/pending is missing or unreadable, so the open items are unknown" >&2; \
	  [ $$status -ne 0 ] || status=1; fi; \
	exit $$status

clean:
	rm -rf build
