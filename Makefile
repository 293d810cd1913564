# wold-charge build.
#   make layout        the power stage's layout (layout/power_stage.py, klayout.db) written to
#                      build/layout/power_stage.gds
#   make layout-png    the committed picture of that layout, docs/power_stage_layout.png
#   make seq-netlist   the sequencer (rtl/sequencer.sv) synthesised to sky130_fd_sc_hd cells and
#                      written as a transistor-level SPICE subcircuit, build/sequencer/sequencer.spice
#   make seq-cosim     the sequencer's RTL compiled by Icarus for ngspice's d_cosim
#                      (build/sequencer/sequencer_cosim.vvp), which the whole-converter benches
#                      co-simulate (benches/sequencer_rtl.inc)
#   make seq-bench     the sequencer's Icarus benches (scripts/seq_bench.py): the self-checking
#                      bench and the reset test, on the RTL and on seq-netlist's netlist
#   make flow          the sequencer through the stock OpenROAD flow on sky130hd (scripts/flow.py,
#                      flow/sequencer/), in build/flow; about 1.5 minutes on 2 cores
#   make model-params  the model bench at tt (signoff sim, bench model): its parameter file,
#                      written to model/params_tt.json (a generated file, committed)
#   make model-sweep   the model's curves from model/params_tt.json: Vout and efficiency against
#                      f_sw and load, docs/model_sweep.png and build/model_sweep.csv
#   make datasheet-plots RUN=build/signoff/wold_charge LABEL="CI run of commit ..."
#                      the datasheet's plots (docs/ds_*.png) from a recorded signoff run
#   make margin-033    one start-up margin run below the input range (not in CI): ss_cold, 0.33 V,
#                      0.1 uA, from 0 V (signoff sim, bench startup), in build/margin-033; its
#                      figures are recorded in the datasheet
#   make test          the project's Python tests
#   make signoff       `signoff run`, whole, on each configuration in signoff/ (the sign-off)
#   make check         all of the above: the project's test command (README, .ci/run)

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
# A Python with the klayout module (klayout.db); on this kind of machine $PYTHON_EXE.
PYTHON_EXE ?= python3
YOSYS    ?= yosys
IVERILOG ?= iverilog

HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB   := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
SEQ_DIR  := build/sequencer
SEQ_PORTS := VOUT VSS PG RING_LS BENCH_CLK SEQ_CLK SEL RING_STOP

# Kept out of the mapping: lpflow cells have supply pins beyond VPWR/VGND/VPB/VNB, probes are no
# logic, and the _0 sizes are the weakest (SEQ_CLK, SEL and RING_STOP leave the block).
SEQ_DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -dont_use *_0

SEQ_YOSYS := read_liberty -lib $(HD_LIB); read_slang rtl/sequencer.sv; \
	synth -top sequencer -flatten; \
	dfflibmap -liberty $(HD_LIB) $(SEQ_DONT_USE); \
	abc -liberty $(HD_LIB) $(SEQ_DONT_USE); \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean; \
	read_liberty -lib $(HD_LIB); \
	hierarchy -top sequencer -purge_lib; \
	check -assert; \
	stat -liberty $(HD_LIB); \
	write_json $(SEQ_DIR)/sequencer.json

.PHONY: all layout layout-png seq-netlist seq-cosim seq-bench flow model-params model-sweep datasheet-plots margin-033 test signoff check clean
all: seq-netlist seq-cosim layout

layout: build/layout/power_stage.gds

build/layout/power_stage.gds: layout/power_stage.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/power_stage.py $@

layout-png: build/layout/power_stage.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/power_stage.gds docs/power_stage_layout.png

seq-netlist: $(SEQ_DIR)/sequencer.spice

# TMPDIR=/tmp: Yosys's abc can hang with a long TMPDIR.
$(SEQ_DIR)/sequencer.json: rtl/sequencer.sv $(HD_LIB) Makefile
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQ_DIR)/yosys.log -p "$(SEQ_YOSYS)"

$(SEQ_DIR)/sequencer.spice: $(SEQ_DIR)/sequencer.json scripts/seq2spice.py $(HD_SPICE)
	$(PYTHON) scripts/seq2spice.py --kit $(HD_SPICE) --top sequencer --ports "$(SEQ_PORTS)" \
		--source rtl/sequencer.sv -o $@ $<

seq-cosim: $(SEQ_DIR)/sequencer_cosim.vvp

# The RTL instantiates two kit cells (its clock gates): their functional models, no delay.
HD_MODELS := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
$(SEQ_DIR)/sequencer_cosim.vvp: benches/seq/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_cosim -o $@ \
		benches/seq/sequencer_cosim.sv rtl/sequencer.sv $(HD_MODELS)

seq-bench: $(SEQ_DIR)/sequencer.json
	$(PYTHON) scripts/seq_bench.py

flow:
	$(PYTHON) scripts/flow.py

# The parameters of one corner (tt) from the model bench's block simulations, for the sweep below.
model-params: all
	rm -rf build/model-params
	signoff sim signoff/wold_charge.toml model --corner tt --out build/model-params
	cp build/model-params/spec/model/tt_*/params.json model/params_tt.json

model-sweep:
	$(PYTHON) -m model.sweep model/params_tt.json --png docs/model_sweep.png --csv build/model_sweep.csv \
		--label "$(LABEL)"

RUN ?= build/signoff/wold_charge
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --label "$(LABEL)"

# Start-up margin below the specified input: 0.33 V at the slow-cold corner (about 30 minutes).
margin-033: all
	rm -rf build/margin-033
	signoff sim signoff/wold_charge.toml startup --corner ss_cold --at vdd=0.33 --at iload=1e-7 --at restart=0 \
		--out build/margin-033 | tee build/margin-033.log

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ but the limits it includes. Each run's verdict is its last line;
# the target fails on SIGNOFF FAIL or ERROR (exit 1 or 2), not on OPEN.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff

clean:
	rm -rf build/sequencer build/layout build/seq build/flow build/model-params
