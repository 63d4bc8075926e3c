# ---------------------------------------------------------------------------
# Makefile   simulation and sign-off of tsushuntmod
# ---------------------------------------------------------------------------

CONFIG  := signoff/tsushuntmod.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := modulator overload leak noise cbuf_rin cbuf_cmrr cbuf_lin cbuf_step cbuf_startup cbuf_cmfb cbuf_icm gmint_cmfb offset switch_ron
CORNERS := tt ss_cold ff_hot sf_cold fs_hot
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(PYTHON)
DRAWN   := fbdac cbuf_core
RECORDS := build/records

# corner crossings outside sign-off
CROSSINGS         := signoff/records/crossings.toml
CROSSING_CORNERS  := ss_cold_rclow ff_hot_lv_rchigh sf_hot fs_cold
CROSSING_BENCHES  := cbuf_rin cbuf_lin cbuf_startup cbuf_cmfb cbuf_icm gmint_cmfb fbdac_out switch_ron offset
CROSSING_EXTREMES := ss_cold_rclow ff_hot_lv_rchigh
MISMATCH_CORNERS  := tt ss_cold ff_hot

MODEL_OUT := build/model
comma   := ,
space   := $(empty) $(empty)

.PHONY: sim-typ corners mismatch crossings records sweep headroom model calibrate logic gds layout unit signoff test clean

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
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	  for bench in cbuf_cmrr offset; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 30 \
	      --out $(RECORDS)/mismatch/$$bench/$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

# Every run keeps its own folder and a miss does not stop the others, so
# the whole record is there to read afterwards. The modulator takes about
# 25 minutes a corner and runs at the two extreme crossings alone.
crossings: gds
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner \
	      --out $(RECORDS)/crossings/$$bench/$$corner || status=1; \
	  done; \
	done; \
	for corner in $(CROSSING_EXTREMES); do \
	  signoff sim $(CROSSINGS) modulator --corner $$corner \
	    --out $(RECORDS)/crossings/modulator/$$corner || status=1; \
	done; \
	exit $$status

records: gds
	@status=0; \
	for corner in ss_cold ff_hot; do \
	  for bench in modulator_fixed modulator; do \
	    signoff sim signoff/records/fixed_bias.toml $$bench --corner $$corner \
	      --out $(RECORDS)/fixed_bias/$$bench/$$corner || status=1; \
	  done; \
	done; \
	exit $$status

# Saturation margins of the buffer and the DAC on the schematic at the three
# low-supply corners, for the buffer's design note.
headroom:
	signoff sim signoff/records/headroom.toml headroom --corner ss_cold,sf_cold,fs_hot \
	  --schematic -j 3 --out $(RECORDS)/headroom

# One 288-cycle transient at each DC input, side by side.
SWEEP_INPUTS := -0.06,-0.045,-0.03,-0.015,0,0.015,0.03,0.045,0.06

sweep: gds
	signoff sim signoff/records/density_sweep.toml modulator_dc --corner tt \
	  --at vin=$(SWEEP_INPUTS) -j 8 --out $(RECORDS)/density_sweep

# ---------------------------------------------------------------------------
# Model and logic
# ---------------------------------------------------------------------------

# Each corner fits the model from its own block runs, so the corners run
# side by side, one thread each.
# A missed row still leaves its record, so the report is written first and
# the status of the run decides the target's.
model: gds
	@status=0; \
	signoff sim $(CONFIG) sndr --corner $(subst $(space),$(comma),$(CORNERS)) \
	  -j $(words $(CORNERS)) --out $(MODEL_OUT)/sndr || status=1; \
	$(PYTHON) -m model.report sndr $(MODEL_OUT)/sndr sndr.txt || exit 1; \
	cat sndr.txt; \
	exit $$status

calibrate: gds
	@status=0; \
	signoff sim $(CONFIG) calibrate --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	  -j $(words $(CORNERS)) --out $(MODEL_OUT)/calibrate || status=1; \
	$(PYTHON) -m model.report calibrate $(MODEL_OUT)/calibrate || exit 1; \
	exit $$status

logic:
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_flow.py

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
