# pawsizer

PYTHON ?= python3
SPEC := specs/first_cut.toml
CONFIG := signoff/frontend12.toml
CELLS := unitcap tgate nswitch pswitch inverter group_slice

.PHONY: all netlists layouts views test pytest signoff pending clean

all: netlists layouts

netlists:
	$(PYTHON) -m pawsizer netlist $(SPEC) --out build/netlist

layouts:
	$(PYTHON) -m pawsizer layout $(SPEC) --build build

# Copy the rebuilt netlists over the committed views
views: netlists
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) netlist/

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
