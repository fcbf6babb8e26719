VENV := .venv
PYTHON ?= $(VENV)/bin/python
PYTHON3 ?= python3
CONFIG := signoff/hitmr.toml

# cells that the generator builds so far
CELLS := hitmr_stbuf_1

.PHONY: all venv cell library test block check

all: $(VENV)/bin/python
	$(MAKE) library
	@echo "the sizing loop (make optimise) is not built yet, so the committed sizes were used"

$(VENV)/bin/python:
	$(MAKE) venv

venv:
	$(PYTHON3) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'

cell:
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PYTHON) -m hitmr.cli cell $(CELL)

library:
	for cell in $(CELLS); do $(PYTHON) -m hitmr.cli cell $$cell || exit 1; done
	signoff extract $(CONFIG)
	@echo "characterisation is not built yet, so lib/ holds no Liberty"

test:
	$(PYTHON) -m pytest -q tests

# listed as hitmr:routed in signoff/pending
block:
	@echo "block not built yet, see signoff/pending"

check: test library block
	signoff run $(CONFIG); status=$$?; cat signoff/pending; exit $$status
