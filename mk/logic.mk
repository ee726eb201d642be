FLOW_HOME ?= /opt/orfs/flow
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_TYPICAL := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SLOW := $(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
STDCELL_FAST := $(STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
SEQUENCER_NETLISTS := build/rtl/sequencer.sp build/rtl/sequencer_mos.txt build/rtl/sequencer_synth.v \
                      build/rtl/sequencer_typ.sdf build/rtl/sequencer_slow.sdf build/rtl/sequencer_fast.sdf

SEQUENCER_MIXED := build/rtl/sequencer_mixed.sp build/rtl/sequencer_logic.v build/rtl/sequencer_mixed_mos.txt \
                   build/rtl/sequencer_logic_typ.sdf build/rtl/sequencer_logic_slow.sdf build/rtl/sequencer_logic_fast.sdf \
                   build/rtl/sequencer_logic_typ.vvp build/rtl/sequencer_logic_slow.vvp build/rtl/sequencer_logic_fast.vvp

.PHONY: rtl logic_bench logic_margin logic_spice logic_timing logic_flow

# SEQUENCER NETLISTS
rtl: $(SEQUENCER_NETLISTS) $(SEQUENCER_MIXED)
	@awk '/sg13g2_dfrbpq/ { flops += $$1 } /[0-9] +cells$$/ { cells = $$1 } \
	     END { print "sequencer: " cells " cells, " flops " flip-flops" }' build/rtl/sequencer_stat.txt
	@echo "sequencer: $$(cat build/rtl/sequencer_mos.txt) MOS in build/rtl/sequencer.sp"
	@echo "sequencer, mixed view: $$(cat build/rtl/sequencer_mixed_mos.txt) MOS in build/rtl/sequencer_mixed.sp," \
	      "$$(grep -c '^    sg13g2_' build/rtl/sequencer_logic.v) cells in Icarus"

build/rtl/sequencer.json build/rtl/sequencer_synth.v &: rtl/sequencer.sv rtl/set_latch.sv scripts/synth_sequencer.tcl $(STDCELL_TYPICAL)
	@mkdir -p build/rtl
	@rm -f build/rtl/synth.log
	@yosys -q -l build/rtl/synth.log -c scripts/synth_sequencer.tcl > /dev/null 2>&1 \
	    || { grep -si "error" build/rtl/synth.log >&2; echo "rtl: synthesis of the sequencer failed" >&2; \
	         rm -f build/rtl/sequencer.json build/rtl/sequencer_synth.v; exit 1; }

build/rtl/sequencer.sp build/rtl/sequencer_mos.txt &: build/rtl/sequencer.json scripts/netlist_spice.py $(STDCELL)/spice/sg13g2_stdcell.spice
	@$(PYTHON) scripts/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice build/rtl/sequencer.sp --count build/rtl/sequencer_mos.txt

# MIXED VIEW
# The same synthesis, with the cells off the analog nets and races in Icarus
build/rtl/sequencer_mixed.sp build/rtl/sequencer_logic.v build/rtl/sequencer_mixed_mos.txt &: build/rtl/sequencer.json \
        scripts/netlist_spice.py $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL_TYPICAL)
	@$(PYTHON) scripts/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice build/rtl/sequencer_mixed.sp \
	    --mixed build/rtl/sequencer_logic.v --liberty $(STDCELL_TYPICAL) --count build/rtl/sequencer_mixed_mos.txt

# The kit's cells round every delay to 10 ps
build/rtl/sg13g2_stdcell_1ps.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@sed 's|`timescale 1ns/10ps|`timescale 1ns/1ps|' $< > $@
	@! grep -q '10ps' $@ || { echo "rtl: $@ still has a 10 ps timescale" >&2; rm -f $@; exit 1; }

build/rtl/sequencer_logic_%.sdf: build/rtl/sequencer_%.sdf build/rtl/sequencer_logic.v scripts/sdf_edit.py
	@$(PYTHON) scripts/sdf_edit.py $< $@ --instances build/rtl/sequencer_logic.v --fill-zero

build/rtl/sequencer_logic_%.vvp: build/rtl/sequencer_logic_%.sdf build/rtl/sequencer_logic.v build/rtl/sg13g2_stdcell_1ps.v
	@iverilog -gspecify -s sequencer_logic -DSDF_FILE=\"$(abspath $<)\" -o $@ build/rtl/sequencer_logic.v \
	    build/rtl/sg13g2_stdcell_1ps.v $(STDCELL)/verilog/sg13g2_udp.v > build/rtl/logic_$*.log 2>&1 \
	    || { grep -iv "warning\|sorry" build/rtl/logic_$*.log >&2; echo "rtl: Icarus could not compile $@" >&2; exit 1; }

# SDF FOR THE GATE-LEVEL BENCH
build/rtl/sequencer_typ.sdf: SDF_LIBERTY := $(STDCELL_TYPICAL)
build/rtl/sequencer_slow.sdf: SDF_LIBERTY := $(STDCELL_SLOW)
build/rtl/sequencer_fast.sdf: SDF_LIBERTY := $(STDCELL_FAST)

# Icarus cannot read the empty typical field of the operating-condition lines, which carry no delay.
build/rtl/sequencer_%.sdf: build/rtl/sequencer_synth.v tests/logic/sdf_sequencer.tcl $(STDCELL_TYPICAL) $(STDCELL_SLOW) $(STDCELL_FAST)
	@rm -f $@
	@SDF_LIBERTY=$(SDF_LIBERTY) SDF_FILE=$@ sta -no_init -exit tests/logic/sdf_sequencer.tcl > build/rtl/sdf_$*.log 2>&1 \
	    && grep -q IOPATH $@ \
	    || { tail -5 build/rtl/sdf_$*.log >&2; echo "rtl: OpenSTA could not write $@" >&2; rm -f $@; exit 1; }
	@sed -i '/^ (VOLTAGE\|^ (PROCESS\|^ (TEMPERATURE/d' $@

# LOGIC BENCH
logic_bench: $(SEQUENCER_NETLISTS)
	@tests/logic/run_bench.sh

# MARGIN OF THE GATE-LEVEL VIEW
logic_margin: $(SEQUENCER_NETLISTS) build/rtl/sequencer_logic.v
	@tests/logic/run_bench.sh margin

# LATCH TIMING
# Each corner with the valid pulse that async_clock gives there
logic_timing: build/rtl/sequencer_synth.v tests/logic/latch_timing.tcl
	@for run in "slow $(STDCELL_SLOW) 0.73" "fast $(STDCELL_FAST) 0.30"; do \
	    set -- $$run; \
	    TIMING_LIBERTY=$$2 TIMING_PULSE=$$3 sta -no_init -exit tests/logic/latch_timing.tcl \
	        > build/rtl/timing_$$1.log 2>&1 && ! grep -q "^Error" build/rtl/timing_$$1.log \
	        || { tail -3 build/rtl/timing_$$1.log >&2; echo "logic_timing: the $$1 run failed" >&2; exit 1; }; \
	    echo "$$1 Liberty, $$3 ns valid pulse, times in ns"; \
	    sed -n '/^latch/,$$p' build/rtl/timing_$$1.log; \
	done

# NETLIST SMOKE RUN
logic_spice: build/rtl/sequencer.sp
	@mkdir -p build/logic
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/logic/
	@cd build/logic && PDK=ihp-sg13g2 ngspice -b ../../tests/logic/sequencer_smoke.sp > smoke.log 2>&1 \
	    || { tail -20 smoke.log >&2; exit 1; }
	@! grep -iE "^error|failed|timestep too small" build/logic/smoke.log >&2
	@grep -E "^[a-z_0-9]+_ps = |^(code|en_ra_abort) = |^Total analysis" build/logic/smoke.log

# LOGIC FLOW
# ORFS places and routes the synthesised netlist; each corner is then timed alone on the final layout
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
FLOW_LOGS := build/flow/logs/ihp-sg13g2/sequencer/base

logic_flow: build/rtl/sequencer_synth.v flow/config.mk flow/sequencer.sdc flow/flow.tcl
	@rm -rf build/flow && mkdir -p build/flow
	@/usr/bin/time -f "%U %S" -o build/flow/cpu.txt $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	    WORK_HOME=$(abspath build/flow) PROJECT_ROOT=$(CURDIR) finish > build/flow/flow.log 2>&1 \
	    || { tail -20 build/flow/flow.log >&2; echo "logic_flow: the flow failed" >&2; exit 1; }
	@for run in "slow $(STDCELL_SLOW)" "fast $(STDCELL_FAST)"; do \
	    set -- $$run; \
	    TIMING_CORNER=$$1 TIMING_LIBERTY=$$2 FLOW_RESULTS=$(FLOW_RESULTS) SEQUENCER_SDC=flow/sequencer.sdc \
	        sta -no_init -exit flow/flow.tcl > build/flow/timing_$$1.log 2>&1 && ! grep -q "^Error" build/flow/timing_$$1.log \
	        || { tail -3 build/flow/timing_$$1.log >&2; echo "logic_flow: the $$1 timing failed" >&2; exit 1; }; \
	done
	@{ grep -o '"detailedroute__route__drc_errors": *[0-9]*' $(FLOW_LOGS)/5_2_route.json | awk '{ print "route_violations = " $$2 }'; \
	   for corner in slow fast; do \
	       awk -v corner=$$corner '/^(setup|hold)_slack = -?[0-9.]+$$/ { print $$1 "_" corner "_ns = " $$3 }' build/flow/timing_$$corner.log; \
	   done; \
	   grep -o '"finish__design__instance__count__stdcell": *[0-9]*' $(FLOW_LOGS)/6_report.json | awk '{ print "cells = " $$2 }'; \
	   grep -o '"finish__design__instance__area__stdcell": *[0-9.]*' $(FLOW_LOGS)/6_report.json | awk '{ print "area_um2 = " $$2 }'; \
	   awk 'NF == 2 { print "cpu_seconds = " $$1 + $$2 }' build/flow/cpu.txt; } > build/flow/figures.txt
	@[ $$(grep -c " = " build/flow/figures.txt) -eq 8 ] \
	    || { cat build/flow/figures.txt >&2; echo "logic_flow: a figure is missing from the flow's reports" >&2; exit 1; }
	@cat build/flow/figures.txt
