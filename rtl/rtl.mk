# rtl.mk: the sequencer's build and tests; included by the top Makefile, paths from the project root.
#
#   make rtl          build/rtl/sequencer.vvp, the sequencer alone, for ngspice's d_cosim (Icarus)
#   make rtl-test     tb/sequencer_cases_tb.sv: self-checking cases (exits non-zero on a failure)
#   make rtl-equiv    tb/sequencer_equiv_tb.sv: the sequencer against its pre-retiming reference
#   make rtl-synth    yosys synthesis of rtl/sequencer.sv; fails on any latch
#   make timing       build/timing/{fast,slow,fast_x10,slow_x10}.sp: the RTL's edges as PWL sources
#   make timing-test  short known-answer tests of scripts/timing.py's parser and checks
#   make reset-test   tb/sequencer_reset_tb.sv: no output bit unknown after reset (Icarus)
#   make seq-bench    tb/sequencer_bench_tb.sv: the sequencer driving the column model
#   make rtl-all      all of the above

RTL_SRC   := rtl/sequencer.sv
RTL_BUILD := build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys
PYTHON    ?= python3

.PHONY: rtl rtl-test rtl-synth timing timing-test rtl-all reset-test seq-bench

rtl: $(RTL_BUILD)/sequencer.vvp

$(RTL_BUILD)/sequencer.vvp: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $(RTL_SRC)

$(RTL_BUILD)/sequencer_cases_tb.vvp: $(RTL_SRC) tb/sequencer_cases_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s sequencer_cases_tb -o $@ $(RTL_SRC) tb/sequencer_cases_tb.sv

rtl-test: $(RTL_BUILD)/sequencer_cases_tb.vvp
	$(VVP) -n $<

rtl-synth: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SRC); synth -top sequencer; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; stat"

timing: $(RTL_SRC) tb/sequencer_timing_tb.sv scripts/timing.py
	$(PYTHON) scripts/timing.py --out build/timing --build $(RTL_BUILD)

timing-test:
	$(PYTHON) scripts/timing.py --selftest

rtl-all: rtl rtl-test rtl-equiv rtl-synth timing-test timing reset-test seq-bench

# ---- retiming: the sequencer against its pre-retiming reference, random pins ----
.PHONY: rtl-equiv
rtl-equiv: $(RTL_BUILD)/sequencer_equiv_tb.vvp
	$(VVP) -n $<

$(RTL_BUILD)/sequencer_equiv_tb.vvp: $(RTL_SRC) tb/sequencer_ref.sv tb/sequencer_equiv_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s sequencer_equiv_tb -o $@ $(RTL_SRC) tb/sequencer_ref.sv tb/sequencer_equiv_tb.sv

# ---- reset test and sequencer bench (scripts/rtlbench.py; exit 1 on any count) ----
.PHONY: reset-test seq-bench
reset-test:
	$(PYTHON) scripts/rtlbench.py reset --strict --out $(RTL_BUILD)/reset

seq-bench:
	$(PYTHON) scripts/rtlbench.py sequencer --strict --out $(RTL_BUILD)/seqbench
