# pawsizer

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
DESIGN := specs/frontend12.toml
STUDY := specs/frontend10.toml
CONFIG := signoff/frontend12.toml
CELLS := unitcap tgate m1gate nswitch pswitch inverter group_slice

.PHONY: all venv netlists layouts devices sizing docs plots views test pytest signoff area \
	pending clean

all: netlists layouts

# Install the package and its test tools into the project's own environment
venv: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlists: sizing
	$(PYTHON) -m pawsizer netlist $(DESIGN) --out build/netlist

layouts: sizing
	$(PYTHON) -m pawsizer layout $(DESIGN) --build build

# Characterise the switches at every corner, from the cache when it is current
devices: $(STAMP)
	$(PYTHON) -m pawsizer devices $(DESIGN)

# Size both designs, keeping the committed reports as they are
sizing: devices
	$(PYTHON) -m pawsizer size $(DESIGN) --doc build/sizing
	$(PYTHON) -m pawsizer size $(STUDY) --doc build/sizing

# Rewrite the committed sizing reports
docs: devices
	$(PYTHON) -m pawsizer size $(DESIGN)
	$(PYTHON) -m pawsizer size $(STUDY)

# Redraw the committed device plots
plots: $(STAMP)
	$(PYTHON) -m pawsizer devices $(DESIGN) --plots doc/devices

# Copy the rebuilt netlists over the committed views
views: netlists
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) netlist/

test: all pytest signoff area pending

pytest: $(STAMP)
	$(PYTHON) -m pytest

signoff: all
	signoff run $(CONFIG)

# Compare the predicted cell areas with the ones signoff reports
area:
	$(PYTHON) -m pawsizer area build/sizing/frontend12.json build/signoff/frontend12/report.json

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
