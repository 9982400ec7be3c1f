# pawsizer

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
SPEC := specs/first_cut.toml
DESIGN := specs/frontend12.toml
CONFIG := signoff/frontend12.toml
CELLS := unitcap tgate m1gate nswitch pswitch inverter group_slice

.PHONY: all venv netlists layouts devices plots views test pytest signoff pending clean

all: netlists layouts devices

# Install the package and its test tools into the project's own environment
venv: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlists: $(STAMP)
	$(PYTHON) -m pawsizer netlist $(SPEC) --out build/netlist

layouts: $(STAMP)
	$(PYTHON) -m pawsizer layout $(SPEC) --build build

# Characterise the switches at every corner, from the cache when it is current
devices: $(STAMP)
	$(PYTHON) -m pawsizer devices $(DESIGN)

# Redraw the committed device plots
plots: $(STAMP)
	$(PYTHON) -m pawsizer devices $(DESIGN) --plots doc/devices

# Copy the rebuilt netlists over the committed views
views: netlists
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) netlist/

test: all pytest signoff pending

pytest: $(STAMP)
	$(PYTHON) -m pytest

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
