# latent-column: build, benches and tests.
#
#   make column   the main job: the whole column at typical, both modes, sequencer in d_cosim;
#                 prints every read (charge, signal, valid) and the misread counts
#   make check    the tests: build everything, unit tests, sequencer cases, then `signoff run`
#                 whole on each configuration in signoff/ and the pending list
#
# Other targets: build (gm/ID tables, sequencer, recorded timing, the core's GDS), layout (the GDS
# alone), test (unit and RTL tests alone), signoff, sim BENCH=name [CORNER=tt]
# [AT="temp=60 vdd=3.0"] or [CROSSING=ss_rc_low], crossings, flow (the sequencer's stock
# OpenROAD flow), clean.

PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# settle: three frames of warm-up at the real clock (at ss_cold the outputs still drift by about
# 0.13 mV a read after one frame), four reads (2.8 us) in the stretched record
BENCH_TIMING := both:9 short:3 settle:7:x10:w48:xw4 long:11 pixel:6:w16 colbias:20 model:11

.PHONY: all build gmid benchtiming layout test unit check signoff column sim crossings clean

all: build

include rtl/rtl.mk

build: gmid rtl benchtiming layout

gmid: build/gmid/.done
build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid
	touch $@

benchtiming: build/timing/.done
build/timing/.done: rtl/sequencer.sv tb/sequencer_timing_tb.sv scripts/timing.py scripts/benchtiming.py Makefile
	$(PYTHON) scripts/benchtiming.py --out build/timing $(BENCH_TIMING)
	touch $@

# the drawn core (layout/core.py, gdstk): build/gds/core.gds, with dsstage.gds and colbias.gds
LAYOUT_SRC := $(wildcard layout/*.py) cells/dsstage.sp cells/colbias.sp cells/pixel.sp
layout: build/gds/core.gds
build/gds/core.gds: $(LAYOUT_SRC)
	@$(PYTHON) -c 'import gdstk' 2>/dev/null || { echo "layout: gdstk is missing (python3 -m pip install gdstk)" >&2; exit 1; }
	$(PYTHON) layout/core.py build/gds

unit:
	$(PYTHON) -m pytest -q tests

test: build unit rtl-test rtl-equiv reset-test seq-bench timing-test rtl-synth

signoff: build
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff
	@echo "== signoff/pending (open items, each with its reason)"
	@cat signoff/pending

column: build
	signoff sim signoff/column.toml column --corner $(CORNER)
	@cat build/signoff/column.sim.column/spec/column/$(CORNER)/post.log

# one bench: at a corner (CORNER=ss_cold AT="temp=60 vdd=3.0"), or at a named crossing of
# scripts/crossings.py (CROSSING=ss_rc_low), into build/sim
sim: build
	@test -n "$(BENCH)" || { echo "sim: give BENCH=name (a bench of signoff/column.toml)" >&2; exit 1; }
ifdef CROSSING
	$(PYTHON) scripts/crossings.py --one $(CROSSING) --bench $(BENCH) --out build/sim
else
	signoff sim signoff/column.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER) \
	  $(foreach a,$(AT),--at $(a))
endif

# each block's shortest bench at each crossing of the specification's ranges, into doc/crossings.rst
crossings: build
	$(PYTHON) scripts/crossings.py --out build/crossings --doc doc/crossings.rst

# ---- the sequencer's stock flow: ORFS sky130hd in build/flow, route violations and slack ----
.PHONY: flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build

# ---- the real-number model (model/column_model.sv) ----
#   make model-params [RUN=build/signoff/column]   copy the model bench's fitted parameter files of
#                 tt, ss_cold and ff_hot from a signoff run into model/params/
#   make records [PARAMS=model/params/tt.params]   the model's long records: transfer curve 0..3000 e-
#                 in 20 e- steps and 1000 offset draws, both modes; plots and summary in doc/
RUN    ?= build/signoff/column
PARAMS ?= model/params/tt.params
MODEL_CORNERS := tt ss_cold ff_hot
.PHONY: model-params records

model-params:
	@set -e; for c in $(MODEL_CORNERS); do \
	  f=$(RUN)/spec/model/$$c/model_$$c.params; \
	  test -f $$f || { echo "model-params: $$f is missing (run the model bench at $$c)" >&2; exit 1; }; \
	  { cat $$f; echo "# copied into the project by make model-params from $$f"; } > model/params/$$c.params; \
	  echo "model-params: model/params/$$c.params from $$f"; done

records: rtl
	$(PYTHON) scripts/model_records.py --params $(PARAMS) --out build/records --doc doc
