VENV := .venv
PYTHON ?= $(VENV)/bin/python
PYTHON3 ?= python3
CONFIG := signoff/hitmr.toml
# targets that run the package build the environment first, unless PYTHON names another interpreter
ENVIRONMENT := $(filter $(VENV)/bin/python,$(PYTHON))

.PHONY: all venv cell library views test block cases check

# the sizing loop (make optimise) is not built yet: make builds the library from the committed sizes
all: $(VENV)/bin/python
	$(MAKE) library
	$(PYTHON) -m hitmr.cli summary
	@echo "make: the sizing loop is not built yet, so the library was built from the sizes in hitmr/cells"

$(VENV)/bin/python:
	$(MAKE) venv

venv:
	$(PYTHON3) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'

# one cell's layout, its macro and the netlists, without characterisation (the build of every planted fault)
cell: $(ENVIRONMENT)
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 2; }
	$(PYTHON) -m hitmr.cli cell $(CELL)

# every cell's layout and extraction, the characterisation of all but the flip-flops, and all views, into build/
library: $(ENVIRONMENT)
	$(PYTHON) -m hitmr.cli layout
	signoff extract $(CONFIG)
	$(PYTHON) -m hitmr.cli characterise

# copy the built views into lef/, lib/, spice/ and verilog/ to be committed
views: $(ENVIRONMENT)
	$(PYTHON) -m hitmr.cli views

test: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

# the generator's test circuits that route, and arrangements that show one rule, through signoff's
# drc and lvs (signoff/cases.toml); the other checks judge library cells only
cases: $(ENVIRONMENT)
	$(PYTHON) -m hitmr.cli cases
	signoff run signoff/cases.toml --only drc,lvs

# the block of flow/block through the stock flow on 2 threads, then again with two Schmitt buffers
# fixed under TopMetal1 stripes, each run checked for hitmr instances kept on VSS-bottom double rows
block: $(ENVIRONMENT)
	@for view in build/gds/hitmr_stbuf_1.gds build/gds/hitmr_maj3_1.gds build/gds/hitmr_nmaj3_1.gds \
	  build/lib/hitmr_typ_1p20V_25C.lib build/lef/hitmr.lef; do test -f $$view || \
	  { echo "make block: no $$view, run make library first"; exit 2; }; done
	@set -e; for variant in block block_stripe; do \
	  work=$(CURDIR)/build/$$variant; results=$$work/results/ihp-sg13g2/tmr_bank/base; \
	  case $$variant in block_stripe) stripe=1 ;; *) stripe=0 ;; esac; \
	  rm -rf $$work; mkdir -p $$work; start=$$(date +%s); \
	  $(MAKE) --no-print-directory -C $${FLOW_HOME:-/opt/orfs/flow} DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	    WORK_HOME=$$work UNDER_STRIPE=$$stripe NUM_CORES=2 > $$work/flow.log 2>&1 || \
	    { tail -n 40 $$work/flow.log; echo "make block: the flow failed for $$variant, see $$work/flow.log"; exit 1; }; \
	  cp $$results/6_final.odb $$results/6_final.gds $$work/; \
	  $(PYTHON) -m hitmr.block.check --def $$results/6_final.def --synthesised $$results/1_2_yosys.v --final $$results/6_final.v; \
	  RESULTS=$$results openroad -exit -no_init -no_splash flow/block/check_rows.tcl; \
	  echo "make block: $$variant in $$(( $$(date +%s) - start )) s"; \
	done

# the tests run after the library, since the crosscheck reads its Liberty, and the block's second
# placement is signed off for its routed check before the whole run; each stage's wall time is
# printed for doc/budget.rst
check: $(ENVIRONMENT)
	@set -e; \
	t0=$$(date +%s); $(MAKE) --no-print-directory library; \
	t1=$$(date +%s); $(MAKE) --no-print-directory test; \
	t2=$$(date +%s); $(MAKE) --no-print-directory block; \
	t3=$$(date +%s); signoff run $(CONFIG) -D block=block_stripe --only routed || status=$$?; \
	t4=$$(date +%s); $(MAKE) --no-print-directory cases || status=$$?; \
	t5=$$(date +%s); signoff run $(CONFIG) || status=$$?; \
	t6=$$(date +%s); \
	echo "stage times (s): library $$((t1 - t0)), test $$((t2 - t1)), block $$((t3 - t2)), routed under the stripes $$((t4 - t3)), test circuits $$((t5 - t4)), signoff $$((t6 - t5)) on $$(nproc) cores"; \
	exit $${status:-0}
