VENV := .venv
PYTHON ?= $(VENV)/bin/python
PYTHON3 ?= python3
CONFIG := signoff/hitmr.toml

.PHONY: all venv cell library views test block check

# the sizing loop (make optimise) is not built yet: make builds the library from the committed sizes
all: $(VENV)/bin/python
	$(MAKE) library
	@echo "make: the sizing loop is not built yet, so the library was built from the sizes in hitmr/cells"

$(VENV)/bin/python:
	$(MAKE) venv

venv:
	$(PYTHON3) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'

# one cell's layout, its macro and the netlists, without characterisation (the build of every planted fault)
cell:
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PYTHON) -m hitmr.cli cell $(CELL)

# every cell's layout, extraction and characterisation, with all views, into build/
library:
	$(PYTHON) -m hitmr.cli layout
	signoff extract $(CONFIG)
	$(PYTHON) -m hitmr.cli characterise

# copy the built views into lef/, lib/, spice/ and verilog/ to be committed
views:
	$(PYTHON) -m hitmr.cli views

test:
	$(PYTHON) -m pytest -q tests

# listed as hitmr:routed in signoff/pending
block:
	@echo "make block: the block is not built yet, see signoff/pending"

# the tests run after the library, since the crosscheck reads its Liberty; each stage's wall time
# is printed for doc/budget.rst
check:
	@set -e; \
	t0=$$(date +%s); $(MAKE) --no-print-directory library; \
	t1=$$(date +%s); $(MAKE) --no-print-directory test; \
	t2=$$(date +%s); $(MAKE) --no-print-directory block; \
	t3=$$(date +%s); signoff run $(CONFIG) || status=$$?; \
	t4=$$(date +%s); \
	echo "stage times (s): library $$((t1 - t0)), test $$((t2 - t1)), block $$((t3 - t2)), signoff $$((t4 - t3)) on $$(nproc) cores"; \
	exit $${status:-0}
