# pawsizer

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
DESIGN := specs/frontend12.toml
STUDY := specs/frontend10.toml
CONFIG := signoff/frontend12.toml
CELLS := unitcap tgate m1gate nswitch pswitch inverter group_slice frontend12
BENCHES := settling hold pedestal thd thd490
FORMS := full short

# Bench form that signoff judges: full for a release, short in CI
FORM ?= full

# Flags of the sizing, such as --unmet, which writes a sizing that misses a row
SIZE_FLAGS ?=

.PHONY: all venv netlists benches layouts extract devices sizing design study docs plots views \
	test pytest pytest-signoff study-pytest spec-judged signoff signoff-full judge area pending mc \
	convergence clean

all: netlists benches layouts extract study

# Install the package and its test tools into the project's own environment
venv: $(STAMP)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlists: design
	$(PYTHON) -m pawsizer netlist $(DESIGN) --out build/netlist --fingers build/netlist_fingers

benches: design
	$(PYTHON) -m pawsizer benches $(DESIGN) --out build/benches

layouts: design
	$(PYTHON) -m pawsizer layout $(DESIGN) --build build

# Extract the drawn cells one device a finger into build/extract, and merge the
# parallel fingers into build/merged, which signoff matches and simulates
extract: layouts
	$(PYTHON) -m pawsizer extract --build build --schematics netlist

# Characterise the switches at every corner, from the cache when it is current
devices: $(STAMP)
	$(PYTHON) -m pawsizer devices $(DESIGN)

# Size both designs, keeping the committed reports as they are
sizing: design study

design: devices
	$(PYTHON) -m pawsizer size $(DESIGN) --doc build/sizing $(SIZE_FLAGS)

study: devices
	$(PYTHON) -m pawsizer size $(STUDY) --doc build/sizing $(SIZE_FLAGS)

# Rewrite the committed sizing reports
docs: devices
	$(PYTHON) -m pawsizer size $(DESIGN)
	$(PYTHON) -m pawsizer size $(STUDY)

# Redraw the committed device plots
plots: $(STAMP)
	$(PYTHON) -m pawsizer devices $(DESIGN) --plots doc/devices

# Copy the rebuilt netlists and benches over the committed views
views: netlists benches
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) netlist/
	$(foreach form,$(FORMS),mkdir -p benches/$(form) && \
		cp $(addprefix build/benches/$(form)/,$(addsuffix .sp,$(BENCHES))) benches/$(form)/ &&) true

# CI judges the short bench forms. signoff starts as soon as the views, layouts and
# extractions are built, beside the 10-bit study and then pytest, since signoff takes the
# longest. The tests that compare the engine with the benches read signoff's figures, so
# they start once its spec check has written them and run beside its faults.
test: netlists benches layouts extract
	@echo "make test: build done at $$(date +%T)"
	rm -f build/judge.ended && touch build/judge.started
	$(MAKE) --no-print-directory --output-sync=target -j2 study-pytest judge FORM=short
	@echo "make test: signoff, the study and pytest done at $$(date +%T)"
	$(MAKE) --no-print-directory area pending FORM=short

study-pytest: study
	@echo "study-pytest: study done at $$(date +%T)"
	$(MAKE) --no-print-directory pytest
	@echo "study-pytest: pytest done at $$(date +%T)"
	$(MAKE) --no-print-directory spec-judged
	$(MAKE) --no-print-directory pytest-signoff
	@echo "study-pytest: the tests of signoff's figures done at $$(date +%T)"

pytest: $(STAMP)
	$(PYTHON) -m pytest -m "not signoff and not accuracy and not release"

# The tests that read signoff's run of this build
pytest-signoff: $(STAMP)
	$(PYTHON) -m pytest -m signoff

# Wait until the signoff run that make test started has written the figures of its spec
# check, which it does before it runs the faults. The poll fails when signoff ends without
# them, and gives up after two hours.
JUDGED = build/signoff/frontend12-$(FORM)
spec-judged:
	@for poll in $$(seq 1440); do \
		if [ $(JUDGED)/spec/values.csv -nt build/judge.started ] && \
			{ [ -d $(JUDGED)/faults ] || [ -e build/judge.ended ]; }; then \
			echo "spec-judged: signoff's spec figures written, at $$(date +%T)"; exit 0; fi; \
		if [ -e build/judge.ended ]; then \
			echo "spec-judged: signoff ended without the figures of its spec check"; exit 1; fi; \
		sleep 5; \
	done; echo "spec-judged: no figures of the spec check after 1440 polls"; exit 1

signoff: all
	$(MAKE) --no-print-directory judge

# Signoff on what is built
judge:
	@echo "judge: signoff started at $$(date +%T)"
	status=0; signoff run $(CONFIG) -D form=$(FORM) || status=$$?; touch build/judge.ended; \
		echo "judge: signoff done at $$(date +%T)"; exit $$status

# The release forms of every bench, then the comparison of the full THD form with the short
# one of the last short run on the same build
signoff-full: all
	signoff run $(CONFIG) -D form=full
	$(PYTHON) -m pytest -m release

# The pedestal bench over more mismatch samples at tt; signoff exits 1 when a sample
# misses, so its verdict is kept and the spread is printed first
SAMPLES ?= 300
mc: all
	signoff sim $(CONFIG) pedestal -D form=$(FORM) --corner tt --samples $(SAMPLES) \
		--out build/mc > build/mc.txt; status=$$?; cat build/mc.txt; \
		$(PYTHON) -m pawsizer.measure.spread build/mc.txt && exit $$status

# Convergence pairs of the benches, outside CI: every bench of each form at the seven
# corners at its own setting and at tt and each figure's worst corner at the reference
# setting, the THD forms of the reduced instance that pytest runs, then the tests that
# compare the pairs with their record and the settling reference with the long track it
# replaced
CONVERGENCE_FORMS ?= short
convergence: netlists benches
	$(PYTHON) -m pawsizer convergence $(DESIGN) $(addprefix --form ,$(CONVERGENCE_FORMS)) \
		--out build/convergence
	$(PYTHON) -m pawsizer convergence $(DESIGN) --reduced --out build/convergence
	$(PYTHON) -m pytest -m accuracy

# Compare the predicted cell areas with the ones signoff reports
area:
	$(PYTHON) -m pawsizer area build/sizing/frontend12.json build/signoff/frontend12-$(FORM)/report.json

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
