PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(shell find aucgmc -name '*.py' -o -name '*.j2' -o -name '*.toml')

.PHONY: all views netlists gds filter check-rings signoff scaled test clean

all: views signoff scaled

# VIEWS
views: build/.views

build/.views: $(SOURCES) | $(PYTHON)
	$(PYTHON) -m aucgmc.build all
	touch $@

gds netlists: views

# The filter's netlist and bench decks alone, which is what a fault of the filter remakes.
filter: | $(PYTHON)
	$(PYTHON) -m aucgmc.build filter

# RING CHECK
# The GDS list is taken when the recipe runs, after views has written it.
check-rings: views
	@files=$$(find build/gds -name '*.gds' 2>/dev/null | sort); \
	if [ -z "$$files" ]; then echo "check-rings: no GDS under build/gds" >&2; exit 1; fi; \
	status=0; for file in $$files; do \
		klayout -b -r aucgmc/checks/rings.py -rd gds=$$file || status=1; \
	done; exit $$status

# SIGN-OFF
# One target per configuration, so that make -j runs them side by side; with -k every configuration runs
# whole and the target fails if any of them fails. SIGNOFF_JOBS sets signoff's cores.
SIGNOFFS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFFS)

signoff: $(SIGNOFFS)

$(SIGNOFFS): signoff-%: views
	signoff run signoff/$*.toml $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS))

# TEMPERATURE-SCALED RUN
# The step and supply benches at ss_cold and ff_hot with every xhigh_po segment scaled for temperature.
SCALED_JOBS ?= 4

scaled: views
	$(PYTHON) -m aucgmc.scaledrun --out build/scaled --jobs $(SCALED_JOBS)

test: | $(PYTHON)
	$(PYTHON) -m pytest -q

# A fresh clone makes its own environment.
.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/python -m pip install --progress-bar off -e '.[test]'

clean:
	rm -rf build
