PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(shell find aucgmc -name '*.py' -o -name '*.j2' -o -name '*.toml')

.PHONY: all views netlists gds signoff test clean

all: views signoff

# VIEWS
views: build/.views

build/.views: $(SOURCES) | $(PYTHON)
	$(PYTHON) -m aucgmc.build all
	touch $@

gds netlists: views

# SIGN-OFF
# Every configuration runs whole, and the target fails if any of them fails.
signoff: views
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config =="; \
		signoff run $$config || status=1; \
	done; exit $$status

test: | $(PYTHON)
	$(PYTHON) -m pytest -q

# A fresh clone makes its own environment.
.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/python -m pip install --progress-bar off -e '.[test]'

clean:
	rm -rf build
