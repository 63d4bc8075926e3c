# ---------------------------------------------------------------------------
# Makefile   simulation and sign-off of tsushuntmod
# ---------------------------------------------------------------------------

CONFIG  := signoff/tsushuntmod.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := modulator cbuf_rin cbuf_cmrr cbuf_lin cbuf_step cbuf_startup cbuf_cmfb cbuf_icm cbuf_track gmint_cmfb offset switch_ron
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN   := fbdac cbuf_core

.PHONY: sim-typ corners mismatch gds layout unit signoff test clean

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# The models configuration simulates the drawn blocks from their GDS, so
# every simulation target builds it first.
sim-typ: gds
	signoff sim $(CONFIG) modulator --corner tt

corners: gds
	@for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mismatch: gds
	signoff sim $(CONFIG) cbuf_cmrr --corner tt --samples 30
	signoff sim $(CONFIG) offset --corner tt --samples 30

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

gds:
	@for block in $(DRAWN); do \
	  $(LAYOUT_PYTHON) layout/$$block.py || exit 1; \
	done

layout: gds
	@status=0; \
	for block in $(DRAWN); do \
	  signoff run signoff/$$block.toml || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
