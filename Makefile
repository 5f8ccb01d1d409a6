# begtwin build: xschem netlists of the leaf cells, then signoff
SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all setup netlists symbols layout extracted test sine wakeup-phases cal-codes other-tones integration crossed engine engine-bench \
  engine-reset model-parameters model-curves engine-synth engine-flow engine-layout engine-antenna signoff clean
all: netlists layout extracted

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder. A symbol beside a schematic sets the
# port order of its .subckt line, so the netlist is rebuilt when either changes.
.SECONDEXPANSION:
build/cells/%.spice: cells/%.sch $$(wildcard cells/$$*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch >$(CURDIR)/build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; exit 1; }

# Clock core drawn by one Magic script; the generators' device cells land beside it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/clkcore.mag

build/layout/clkcore.mag: layout/clkcore.tcl layout/geometry.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/clkcore.tcl >clkcore.log 2>&1
	@test -s $@ || { cat build/layout/clkcore.log; exit 1; }

# Magic's extraction of the clock core, with identical parallel devices merged into one instance with m
extracted: build/extracted/clkcore_merged.spice

build/extracted/clkcore_merged.spice: build/layout/clkcore.mag $(NETLISTS) spice/clkcore.spice begtwin/merge.py
	signoff extract signoff/clkcore.toml clkcore
	$(PYTHON) -m begtwin.merge build/extracted/clkcore.spice $@

# Each leaf's symbol from its schematic's pins, and tests/cases/symbols.sch that places them all
symbols:
	$(PYTHON) -m begtwin.symbols

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(HOME)/.xschem

test: setup netlists
	$(PYTHON) -m pytest -q tests

# Main bench at the typical corner, with its spectrum plot. signoff sim exits non-zero when a row is
# missed, so its verdict is printed and the plot is still drawn; only a run that left no codes fails.
SINE := build/sine/spec/adc_sine/typical
sine: setup netlists extracted
	@rm -rf build/sine build/sine.log
	@echo "adc_sine at typical: four 16-sample segments side by side, about 35 minutes"
	@signoff sim signoff/begtwin.toml adc_sine --corner typical --out build/sine -j 1 >build/sine.log 2>&1 & sim=$$!; \
	  seconds=0; while kill -0 $$sim 2>/dev/null; do sleep 10; seconds=$$((seconds + 10)); \
	    if [ $$((seconds % 120)) -eq 0 ]; then \
	      echo "adc_sine: $$((seconds / 60)) min, segments finished: $$(ls $(SINE)/segment*/adc_sine.txt 2>/dev/null | wc -l) of 4"; \
	    fi; done; \
	  wait $$sim; echo "signoff sim exit $$? (non-zero also when a row is missed)"; cat build/sine.log
	$(PYTHON) -m begtwin.plot build/sine doc/spectrum_typical.png
	@echo "wrote doc/spectrum_typical.png"

# Wake-up with EN just ahead of the synchroniser's CKS edge and just after it, at every corner. The sign-off
# runs only the later phase, which waits one more period; this takes about an hour of one core a corner.
wakeup-phases: setup netlists extracted
	for corner in typical slow fast; do \
	  signoff sim signoff/begtwin.toml adc_wakeup --corner $$corner --at lead=-3e-10,1e-10 --out build/wakeup-$$corner -j 2 \
	    || echo "adc_wakeup at $$corner: a row missed or the run failed, see build/wakeup-$$corner"; \
	done

# Codes of both channels under CAL on the whole converter, at typical and slow, outside the sign-off.
cal-codes: setup netlists extracted
	for corner in typical slow; do \
	  signoff sim benches/cal_codes.toml cal_codes --corner $$corner --out build/cal-codes-$$corner -j 1 \
	    || echo "cal_codes at $$corner: the row missed or the run failed, see build/cal-codes-$$corner"; \
	done

# The 64-sample record with two other coherent tones at typical, both side by side, outside the sign-off
other-tones: setup netlists extracted
	for bin in 13 23; do \
	  signoff sim benches/tones.toml adc_sine_bin$$bin --corner typical --out build/tones-$$bin -j 1 \
	    >build/tones-$$bin.log 2>&1 & \
	done; wait; grep -h 'sndr_db\|conversion_margin\|failed\|error' build/tones-*.log

# Integration settings against the tight reference on one channel at every corner, the corners side by side,
# outside the sign-off; about an hour of wall time and five hours of one core
integration: setup netlists extracted
	for corner in typical slow fast; do \
	  signoff sim benches/integration.toml integration --corner $$corner --out build/integration-$$corner -j 1 \
	    >build/integration-$$corner.log 2>&1 & \
	done; wait; grep -h '^integration\|_code_mismatches\|_residue_error_mv\|_cpu_s\|_timepoints\|failed\|error' \
	  build/integration-*.log

# Each block's shortest bench at the crossings of the supply, temperature and passives ranges, outside
# the sign-off; about three hours of one core, four runs at once
CROSSED_BENCHES := channel_carry cal_probe clkcore_dcdl clkgen comparator bootsw bootsw_stress cdac
CROSSED_CORNERS := slow_hot fast_hot_low fast_cold slow_bcs fast_wcs
crossed: setup netlists extracted
	@mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -L 1 sh -c 'signoff sim benches/crossed.toml $$0 --corner $$1 --samples 0 --out build/crossed/$$0-$$1 -j 1 \
	    >build/crossed/$$0-$$1.log 2>&1 || echo "$$0 at $$1: a row missed or the run failed"'
	grep -h '^row' build/crossed/*.log

# Calibration engine in Icarus: the self-checking testbench around the model and the reset test. Both are
# compiled afresh on every call. The kit's cell models are read as libraries for the engine's clock gate, and
# Icarus's notes on their edge-sensitive ifnone paths are dropped from the log. engine-bench and engine-reset
# fail only when the simulation could not run, so that signoff judges their figures; engine fails on any.
# ENGINE_BENCH_ARGS=+skew_step_ps=0.25 runs the skew sweep in the steps of the model's rows (about 80 s).
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ICARUS := iverilog -g2012 -l $(STDCELL)/verilog/sg13g2_stdcell.v -l $(STDCELL)/verilog/sg13g2_udp.v
ICARUS_NOTES := sorry: ifnone with an edge-sensitive path

engine-bench:
	@mkdir -p build/engine
	@set -o pipefail; $(ICARUS) -o build/engine/engine_bench.vvp rtl/begtwin_ctrl.sv model/begtwin_model.sv \
	  tb/engine_bench.sv 2>&1 | { grep -v '$(ICARUS_NOTES)' || true; }
	@set -o pipefail; vvp -n build/engine/engine_bench.vvp $(ENGINE_BENCH_ARGS) | tee build/engine/engine_bench.log
	@grep -q '^failures = [0-9]' build/engine/engine_bench.log

engine-reset:
	@mkdir -p build/engine
	@set -o pipefail; $(ICARUS) -o build/engine/engine_reset.vvp rtl/begtwin_ctrl.sv tb/engine_reset.sv 2>&1 | \
	  { grep -v '$(ICARUS_NOTES)' || true; }
	@set -o pipefail; vvp -n build/engine/engine_reset.vvp | tee build/engine/engine_reset.log
	@grep -q '^unknown_outputs = [0-9]' build/engine/engine_reset.log

# The model's parameter reader: the file in tests/cases/model must read as expected, and each garbled one
# and a missing one must stop the model with its own message.
MODEL_CASES := tests/cases/model
GARBLED := bad_value unknown_name index_out_of_range missing_value absent
model-parameters:
	@mkdir -p build/engine
	@iverilog -g2012 -o build/engine/model_parameters.vvp model/begtwin_model.sv tb/model_parameters.sv
	@set -o pipefail; vvp -n build/engine/model_parameters.vvp +model_parameters=$(MODEL_CASES)/parameters.txt | \
	  grep ' = ' | diff - $(MODEL_CASES)/parameters.expected
	@for name in $(GARBLED); do \
	  if vvp -n build/engine/model_parameters.vvp +model_parameters=$(MODEL_CASES)/$$name.txt \
	    >build/engine/model_$$name.log 2>&1; then echo "model parameters: $$name.txt was accepted"; exit 1; fi; \
	  grep -q 'model parameters:' build/engine/model_$$name.log || { cat build/engine/model_$$name.log; exit 1; }; \
	done
	@echo "model parameters: parameters.txt read as expected, $(words $(GARBLED)) garbled or missing files refused"

# The datasheet curves from one nominal run of the model (about a minute of CPU): the convergence of three
# runs of its sweep, and the 4096-point spectrum around a calibration at 20 ps and 5 mV. The model runs at
# its typical defaults, or on the parameter file that a model bench run wrote (MODEL_PARAMETERS=FILE
# MODEL_SOURCE="words for the titles").
MODEL_SOURCE ?= model at its typical defaults
model-curves: setup
	$(PYTHON) -m begtwin.modelrun --dir build/model-curves --curves $(if $(MODEL_PARAMETERS),--parameters $(MODEL_PARAMETERS))
	$(PYTHON) -m begtwin.modelplot build/model-curves doc "$(MODEL_SOURCE)"

engine: engine-bench engine-reset model-parameters
	@grep -q '^failures = 0$$' build/engine/engine_bench.log || { echo "engine_bench: failed checks"; exit 1; }
	@grep -q '^unknown_outputs = 0$$' build/engine/engine_reset.log || { echo "engine_reset: unknown outputs"; exit 1; }

# The engine read by yosys and synthesised to generic gates, with a count of cells. A latch left by the RTL
# fails the target, and so does any failed check of engine_bench run on the synthesised netlist.
ENGINE_SYNTH := read_liberty -lib $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_slang rtl/begtwin_ctrl.sv; \
  synth -top begtwin_ctrl; select -assert-none t:$$_DLATCH* t:$$_SR* t:$$dlatch* t:$$sr; \
  tee -o build/engine/synth_stat.txt stat; write_verilog -noattr build/engine/begtwin_ctrl_synth.v
engine-synth:
	@mkdir -p build/engine
	yosys -q -l build/engine/synth.log -p '$(ENGINE_SYNTH)'
	@sed -n '/cells$$/,/^$$/p' build/engine/synth_stat.txt
	@set -o pipefail; $(ICARUS) -o build/engine/engine_bench_synth.vvp build/engine/begtwin_ctrl_synth.v \
	  model/begtwin_model.sv tb/engine_bench.sv 2>&1 | { grep -v '$(ICARUS_NOTES)' || true; }
	@set -o pipefail; vvp -n build/engine/engine_bench_synth.vvp | tee build/engine/engine_bench_synth.log | \
	  grep -v '^run'
	@grep -q '^failures = 0$$' build/engine/engine_bench_synth.log || { echo "engine_bench on the netlist: failed"; exit 1; }

# The engine hardened by the stock OpenROAD flow, on two threads because the machine's other cores run ngspice.
# It fails only when the flow stops or a figure can't be read, so that signoff judges them. The routed engine
# lives in build/engine_layout, which engine-layout and engine-flow share under a lock: the one that comes
# second waits, and keeps the layout while rtl/ and flow/ are older than it.
ENGINE_LAYOUT := $(CURDIR)/build/engine_layout
ENGINE_RESULTS := $(ENGINE_LAYOUT)/results/ihp-sg13g2/begtwin_ctrl/base
ENGINE_FLOW := mkdir -p build && flock build/engine_layout.lock env FLOW_WORK=$(ENGINE_LAYOUT) FLOW_REUSE=1 flow/run.sh
engine-flow:
	@$(ENGINE_FLOW)

# The routed engine, with the netlist of its routed database written as CDL, for the engine's DRC and LVS in
# signoff/clkcore.toml.
engine-layout:
	@$(ENGINE_FLOW)
	@RESULTS=$(ENGINE_RESULTS) CDL=$(ENGINE_LAYOUT)/begtwin_ctrl.cdl \
	  FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} openroad -no_init -no_splash -exit flow/cdl.tcl >$(ENGINE_LAYOUT)/cdl.log 2>&1 \
	  || { cat $(ENGINE_LAYOUT)/cdl.log; exit 1; }
	@test -s $(ENGINE_LAYOUT)/begtwin_ctrl.cdl

# The kit's antenna deck on the engine's GDS, which the sign-off's drc leaves out. The target fails on any
# marker and on a missing report.
DRC_DECKS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
ANTENNA_REPORT := build/engine_antenna/6_final_begtwin_ctrl_antenna.lyrdb
engine-antenna:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "engine-antenna: no klayout module in $(PYTHON_EXE)"; exit 1; }
	@rm -rf build/engine_antenna && mkdir -p build/engine_antenna
	@$(PYTHON_EXE) $(DRC_DECKS)/run_drc.py --path=$(ENGINE_RESULTS)/6_final.gds \
	  --topcell=begtwin_ctrl --antenna_only --mp=1 --run_dir=$(CURDIR)/build/engine_antenna >build/engine_antenna/run.log 2>&1 \
	  || { tail -n 20 build/engine_antenna/run.log; exit 1; }
	@grep -q '</report-database>' $(ANTENNA_REPORT) || { echo "engine-antenna: no whole report"; exit 1; }
	@markers=$$(grep -c '<item>' $(ANTENNA_REPORT)); echo "antenna_markers = $$markers"; test "$$markers" = 0

signoff: netlists extracted engine-layout engine-antenna
	signoff run signoff/begtwin.toml
	signoff run signoff/clkcore.toml

clean:
	rm -rf build
