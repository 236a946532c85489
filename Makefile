# Husdiv prescaler: netlists, main run, tests and sweeps

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists layout picture pair-caps curves curves-record electrical main test unit signoff budget budget-measure sweep-fine crossings sensitivity-min \
        clean

# MAIN JOB
# the divide bench at tt, 2.5 GHz, 400 mVppd: counts and supply current
all: main

# the Python packages that the counting code and the tests import
deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

main: deps netlists layout
	signoff sim signoff/husdiv.toml divide --corner tt --at fin=2.5e9 --at ain=0.4 --samples 0

# TESTS (CI)
test: deps netlists layout unit signoff

unit:
	python3 -m pytest -q tests
	python3 budget/budget.py

# every configuration whole, with its wall time; FAIL or ERROR stops here. The drawn blocks' own
# configurations run one after another on two jobs beside the whole prescaler's (on the rest), whose
# long command benches leave cores idle; each one's report is printed when all have ended
BLOCK_CONFIGS := $(filter-out signoff/husdiv.toml,$(CONFIGS))
signoff: netlists layout
	@mkdir -p build; rm -f build/signoff-*.rc build/signoff-*.log
	@( for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); start=$$(date +%s); \
	    signoff run $$config -j 2 > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc; \
	    echo "signoff run $$config: $$(( $$(date +%s) - start )) s wall" >> build/signoff-$$name.log; \
	done ) & blocks=$$!; \
	start=$$(date +%s); \
	signoff run signoff/husdiv.toml; status=$$?; \
	echo "signoff run signoff/husdiv.toml: $$(( $$(date +%s) - start )) s wall"; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/signoff-$$name.log; \
	    rc=$$(cat build/signoff-$$name.rc 2>/dev/null || echo 1); \
	    [ "$$rc" -eq 0 ] || status=$$rc; \
	done; \
	echo "signoff, every configuration: $$(( $$(date +%s) - start )) s wall"; \
	[ $$status -eq 0 ] || exit $$status
	@echo "signoff/pending:"; cat signoff/pending

budget:
	python3 budget/budget.py

# block benches at every corner and one timed whole-circuit run, into budget/measured.toml
# (bias_op and inbuf_supply probe devices by their schematic names, which an extraction renumbers:
# they run on the schematic, every other bench on the drawn blocks' extractions)
BLOCK_BENCHES := inbuf_gain div45_divide div45_sens lshift_delay div8_func div8_delay
SCHEMATIC_BENCHES := bias_op inbuf_supply
budget-measure: deps netlists layout
	signoff sim signoff/husdiv.toml $(BLOCK_BENCHES) --corner tt,ss_hot,ss_cold,ff_cold --out build/budget
	signoff sim signoff/husdiv.toml $(SCHEMATIC_BENCHES) --corner tt,ss_hot,ss_cold,ff_cold --schematic \
	    --out build/budget-schematic
	cp -r build/budget-schematic/spec/. build/budget/spec/
	start=$$(date +%s); \
	signoff sim signoff/husdiv.toml divide --corner tt --at fin=2.5e9 --at ain=0.4 --at mc_phase=0 \
	    --samples 0 -j 1 --out build/budget-divide; \
	seconds=$$(( $$(date +%s) - start )); \
	python3 budget/collect.py build/budget $$seconds > build/measured.toml
	mv build/measured.toml budget/measured.toml
	python3 budget/budget.py

netlists: $(NETLISTS) build/div45.spice

# THE DRAWN BLOCKS
# each drawn block's layout from its Magic script (layout/BLOCK.tcl, with the shared primitives of
# layout/prims.tcl); div45's schematic is the level with its three latches, the netlist that LVS
# compares the layout with
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(filter-out prims,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
layout: $(GDS)

# Magic exits 0 when a script stops on an error: the old GDS goes first, so that only a script that
# ran to its end leaves one
build/layout/%.gds: layout/%.tcl layout/prims.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout-$*.log 2>&1 || { tail -20 build/layout-$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout-$*.log; echo "layout: $< wrote no $@"; exit 1; }
	@tail -1 build/layout-$*.log

# the drawn blocks' picture for the documents, a generated file (KLayout in the Python that carries it)
PYTHON_EXE ?= python3
# in the signal's order: input buffer, core, level shifter, then the bias
PICTURE_GDS := $(addprefix build/layout/,inbuf.gds div45.gds lshift.gds bias.gds)
picture: doc/blocks-layout.png
doc/blocks-layout.png: $(PICTURE_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $@ $(PICTURE_GDS)

# each differential pair's extracted loads and the coupling between its halves in the drawn core
DIV45_PAIRS := m3p/m3n q3p/q3n m1p/m1n q1p/q1n m2p/m2n Q2P/Q2N CKP/CKN MC5P/MC5N
pair-caps: netlists layout
	signoff extract signoff/div45.toml div45
	python3 layout/pair_caps.py build/extracted/div45.spice $(DIV45_PAIRS)

build/div45.spice: spice/div45.spice build/mcml_latch.spice build/mcml_latch_nor.spice build/mcml_latch_and.spice
	cat $^ > $@

# LEAF NETLISTS
# xschem needs a user folder, which an empty HOME lacks
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@test -s $@

# DR-6: fin from 2.0 to 2.8 GHz in 25 MHz steps at ff_cold and ss_cold, every count to a CSV; MC from
# the register clocked by OUT (mc_phase 0), as the band rows have it
SWEEP_FINS := $(shell python3 -c "print(','.join('%.4e' % (2.0e9 + 25e6 * k) for k in range(33)))")
sweep-fine: deps netlists
	-signoff sim signoff/husdiv.toml divide --corner ff_cold,ss_cold --at fin=$(SWEEP_FINS) --at ain=0.4 \
	    --at mc_phase=0 --samples 0 --out build/sweep
	python3 benches/sweep_table.py build/sweep doc/sweep-fine.csv

# CROSSINGS (outside CI): the corners that the specification's ranges allow beside the sign-off's,
# ss_cold included; each block's shortest bench, the divide bench over the band and at 2.8 GHz, and
# the ripple and the power-down benches, once each (ff_hot_high: the leakage crossing); a failed run
# goes into the table as FAILED
CROSSINGS_CONFIG := crossings/husdiv-crossings.toml
CROSSINGS_CORNERS := ss_cold,ss_cold_rclow,ff_hot_low,ff_cold_rchigh,ff_hot_high,sf_tt,fs_tt
CROSSINGS_BLOCKS := bias_op,inbuf_gain,inbuf_supply,div45_divide,div45_sens,div45_selfosc,lshift_delay,div8_func,div8_delay
CROSSINGS_DIVIDE := fin=2.0e9,2.3e9,2.6e9,2.8e9 ain=0.4 mc_phase=0
CROSSINGS_RIPPLE := fin=2.6e9 ain=0.4
CROSSINGS_POWERDOWN := fin=2.6e9 ain=0.4
CROSSINGS_JOBS := 3
CROSSINGS_COMMAND := make crossings$(if $(filter command line,$(origin CROSSINGS_CONFIG)), CROSSINGS_CONFIG=$(CROSSINGS_CONFIG))
SENSITIVITY_COMMAND := make sensitivity-min$(if $(filter command line,$(origin CROSSINGS_CONFIG)), CROSSINGS_CONFIG=$(CROSSINGS_CONFIG))
comma := ,

# one signoff sim call: $(1) its folder, $(2) benches, $(3) its --at sweeps; the report is $(1).log
define crossings_sim
	-start=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $(subst $(comma), ,$(2)) --corner $(CROSSINGS_CORNERS) \
	    $(addprefix --at ,$(3)) --samples 0 -j $(CROSSINGS_JOBS) --out $(1) > $(1).log 2>&1; status=$$?; \
	cat $(1).log; echo "signoff sim $(2): $$(( $$(date +%s) - start )) s wall"; exit $$status
endef

crossings: deps netlists
	rm -rf build/crossings
	mkdir -p build/crossings
	$(call crossings_sim,build/crossings/blocks,$(CROSSINGS_BLOCKS),)
	$(call crossings_sim,build/crossings/divide,divide,$(CROSSINGS_DIVIDE))
	$(call crossings_sim,build/crossings/ripple,ripple,$(CROSSINGS_RIPPLE))
	$(call crossings_sim,build/crossings/powerdown,powerdown,$(CROSSINGS_POWERDOWN))
	python3 benches/crossings_table.py --config $(CROSSINGS_CONFIG) --limits signoff/husdiv.limits.toml \
	    --limits signoff/husdiv.toml \
	    --corners $(CROSSINGS_CORNERS) --command "$(CROSSINGS_COMMAND)" \
	    --runs build/crossings/blocks $(CROSSINGS_BLOCKS) \
	    --runs build/crossings/divide divide $(CROSSINGS_DIVIDE) \
	    --runs build/crossings/ripple ripple $(CROSSINGS_RIPPLE) \
	    --runs build/crossings/powerdown powerdown $(CROSSINGS_POWERDOWN) --output doc/crossings.md

# DR-14 (outside CI): the least input that divides, by bisection over ain with the divide bench,
# 10 to 400 mVppd on a 5 mVppd grid, at the four corners and the crossings
SENSITIVITY_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_cold_rclow,ff_hot_low,ff_cold_rchigh,sf_tt,fs_tt
SENSITIVITY_FINS := 2.0e9,2.5e9,2.6e9
sensitivity-min: deps netlists
	rm -rf build/sensitivity-min
	mkdir -p build/sensitivity-min
	start=$$(date +%s); \
	python3 benches/least_input.py search --config $(CROSSINGS_CONFIG) --corners $(SENSITIVITY_CORNERS) \
	    --fin $(SENSITIVITY_FINS) --low 0.010 --high 0.400 --step 0.005 -j $(CROSSINGS_JOBS) \
	    --work build/sensitivity-min --record build/sensitivity-min/record.json; status=$$?; \
	echo "least_input search: $$(( $$(date +%s) - start )) s wall"; exit $$status
	python3 benches/least_input.py table build/sensitivity-min/record.json doc/sensitivity-min.md \
	    --command "$(SENSITIVITY_COMMAND)"

# DR-24 (outside CI): the divide bench over the input range, 150, 400 and 800 mVppd at 2.0, 2.3 and
# 2.6 GHz at the five corners, MC from the register clocked by OUT; every count and the supply
# current into doc/input-range.md (a failed run is a FAILED cell, and the target fails)
.PHONY: input-range
INPUT_RANGE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_cold_rclow
INPUT_RANGE_FINS := 2.0e9,2.3e9,2.6e9
INPUT_RANGE_AINS := 0.15,0.4,0.8
INPUT_RANGE_JOBS := 3
INPUT_RANGE_OUT := build/input-range
input-range: deps netlists layout
	rm -rf $(INPUT_RANGE_OUT)
	mkdir -p $(dir $(INPUT_RANGE_OUT))
	-start=$$(date +%s); \
	signoff sim signoff/husdiv.toml divide --corner $(INPUT_RANGE_CORNERS) --at fin=$(INPUT_RANGE_FINS) \
	    --at ain=$(INPUT_RANGE_AINS) --at mc_phase=0 --samples 0 -j $(INPUT_RANGE_JOBS) \
	    --out $(INPUT_RANGE_OUT) > $(INPUT_RANGE_OUT).log 2>&1; status=$$?; \
	tail -3 $(INPUT_RANGE_OUT).log; echo "signoff sim divide: $$(( $$(date +%s) - start )) s wall"; exit $$status
	python3 benches/input_range.py $(INPUT_RANGE_OUT) doc/input-range.md --corners $(INPUT_RANGE_CORNERS) \
	    --fins $(INPUT_RANGE_FINS) --ains $(INPUT_RANGE_AINS) --command "make input-range"

# DATASHEET CURVES
# supply current against frequency and input amplitude (tt), and the ripple's edge shift against the
# step's phase (tt and ss_cold_rclow): the runs are recorded in doc/curves/*.csv, the plots drawn from
# the records
CURVES_FINS := 1.5e9,2.0e9,2.3e9,2.6e9,2.8e9
CURVES_AINS := 0.15,0.4,0.8
CURVES_JOBS := 1
curves-record: deps netlists layout
	rm -rf build/curves
	-signoff sim signoff/husdiv.toml divide --corner tt --at fin=$(CURVES_FINS) --at ain=$(CURVES_AINS) \
	    --at mc_phase=0 --samples 0 -j $(CURVES_JOBS) --out build/curves/idd > build/curves-idd.log 2>&1
	-signoff sim signoff/husdiv.toml ripple --corner tt,ss_cold_rclow --samples 0 -j $(CURVES_JOBS) \
	    --out build/curves/ripple > build/curves-ripple.log 2>&1
	python3 benches/curves.py record-idd build/curves/idd doc/curves/supply_current.csv
	python3 benches/curves.py record-ripple build/curves/ripple doc/curves/ripple_shift.csv

curves:
	python3 benches/curves.py plot-idd doc/curves/supply_current.csv doc/curves/supply_current.png
	python3 benches/curves.py plot-ripple doc/curves/ripple_shift.csv doc/curves/ripple_shift.png

# DATASHEET TABLES
# every row at every corner from the last signoff run of each configuration (make signoff, or CI)
ELECTRICAL_RUN ?= the last signoff run of this tree
CORNERS_ALL := tt,ss_hot,ss_cold,ff_cold,ss_cold_rclow
DRAWN_SOURCE := transistors, inbuf, bias, div45 and lshift extracted
electrical:
	python3 benches/electrical_table.py --values build/signoff/husdiv/spec/values.csv \
	    --rows signoff/husdiv.limits.toml signoff/husdiv.toml --corners $(CORNERS_ALL) \
	    --source "divide=$(DRAWN_SOURCE)" --source "ripple=$(DRAWN_SOURCE)" \
	    --source "startup=$(DRAWN_SOURCE)" \
	    --source "powerdown=$(DRAWN_SOURCE)" \
	    --source "sensmodel=model against $(DRAWN_SOURCE)" \
	    --source "noise=estimate: model from .noise" --source "logic=RTL in Icarus" \
	    --source "flow=routed netlist in OpenSTA" \
	    --run "$(ELECTRICAL_RUN) (signoff run signoff/husdiv.toml)" --output doc/electrical.md
	for pair in inbuf:inbuf_alone div45:div45_sens lshift:lshift_alone bias:bias_branches; do \
	    block=$${pair%%:*}; bench=$${pair#*:}; \
	    python3 benches/electrical_table.py --values build/signoff/$$block/spec/values.csv \
	        --rows signoff/$$block.toml --corners $(CORNERS_ALL) \
	        --source "$$bench=transistors, $$block extracted alone" \
	        --run "$(ELECTRICAL_RUN) (signoff run signoff/$$block.toml)" --output doc/electrical-$$block.md \
	    || exit 1; \
	done

clean:
	rm -rf build

# NOISE ESTIMATE (outside CI, where `signoff run` judges the stretch row at every corner): the
# additive phase-noise floor, an estimate from .noise through model/jitter.py, at tt and ss_hot
.PHONY: noise noise-calibrate
noise: deps netlists layout
	start=$$(date +%s); \
	signoff sim signoff/husdiv.toml noise --corner tt,ss_hot --samples 0 -j 2 --out build/noise; status=$$?; \
	echo "signoff sim noise: $$(( $$(date +%s) - start )) s wall"; exit $$status

# the rule's calibration, once on transistors (outside CI): the noise bench at tt with the rule
# alone, then benches/noise/calibrate.py, the chain's transient twice over 48 OUT rises (a seeded
# source at the level shifter's input, then none), into benches/noise/calibration.toml, the record
# that the noise bench reads; about 1.5 hours on one core
NOISE_CALIBRATE_OUT := build/noise-calibrate
noise-calibrate: deps netlists layout
	rm -rf $(NOISE_CALIBRATE_OUT)
	signoff sim signoff/husdiv.toml noise --corner tt --at uncalibrated=1 --samples 0 -j 1 --out $(NOISE_CALIBRATE_OUT)
	python3 benches/noise/calibrate.py $(NOISE_CALIBRATE_OUT)/spec/noise/tt_uncalibrated_1.0 benches/noise/calibration.toml \
	    --command "make noise-calibrate"

# MODULUS REGISTER
# the RTL's self-checking bench and reset test in Icarus; the stock OpenROAD flow (flow/flow.sh,
# into build/flow); the flow's netlist as the SPICE subcircuit that the whole-circuit benches simulate
.PHONY: logic flow
KIT_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_NETLIST := build/flow/results/sky130hd/husdiv_mc/base/6_final.v
LOGIC_BENCH := tb/husdiv_mc_tb.sv tb/husdiv_model.sv rtl/husdiv_mc.sv
LOGIC_RESET := tb/husdiv_mc_reset_tb.sv rtl/husdiv_mc.sv

logic:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/bench $(LOGIC_BENCH)
	vvp -n build/logic/bench
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/reset $(LOGIC_RESET)
	vvp -n build/logic/reset

flow:
	flow/flow.sh

netlists: build/husdiv_mc.spice

$(FLOW_NETLIST): rtl/husdiv_mc.sv flow/config.mk flow/husdiv_mc.sdc flow/flow.sh
	flow/flow.sh

build/husdiv_mc.spice: $(FLOW_NETLIST) flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $(KIT_CELLS_SPICE) --ports "OUT RSTN MC MCQ" --output $@

# THE DIVIDER MODEL (outside CI; sensmodel, its check against the transistors, runs in signoff)
# make sensitivity: the model's block benches at the five corners, the model's least input from 0.5
# to 4 GHz beside its fit points and the transistors' least inputs of doc/sensitivity-min.md, into
# doc/sensitivity.csv and doc/sensitivity.png
# make edge-shift: the model's OUT edge shift under the ripple (div45_step, cmos_step) beside the
# ripple bench's worst phase and the same bench with the front end or the CMOS stages rippled alone
# (ripple_split), into doc/edge-shift.md
.PHONY: sensitivity edge-shift
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_cold_rclow
MODEL_JOBS := 3
EDGE_CORNERS := tt,ss_cold_rclow
sensitivity: deps netlists layout
	rm -rf build/sensitivity
	signoff sim signoff/husdiv.toml inbuf_gain div45_ckmin lshift_q2min --corner $(MODEL_CORNERS) --samples 0 \
	    -j $(MODEL_JOBS) --out build/sensitivity
	python3 model/sensitivity.py build/sensitivity --corners $(MODEL_CORNERS) --least doc/sensitivity-min.md \
	    --csv doc/sensitivity.csv --png doc/sensitivity.png --command "make sensitivity"

edge-shift: deps netlists layout
	rm -rf build/edge-shift
	signoff sim signoff/husdiv.toml div45_step cmos_step --corner $(EDGE_CORNERS) --samples 0 \
	    -j $(MODEL_JOBS) --out build/edge-shift/blocks
	signoff sim signoff/husdiv.toml ripple --corner $(EDGE_CORNERS) --at fin=2.6e9 --at ain=0.4 --samples 0 \
	    -j $(MODEL_JOBS) --out build/edge-shift/ripple
	signoff sim signoff/husdiv.toml ripple_split --corner $(EDGE_CORNERS) --at fin=2.6e9 --at ain=0.4 \
	    --at ripple_front=1 --at ripple_back=0 --samples 0 -j $(MODEL_JOBS) --out build/edge-shift/split_front
	signoff sim signoff/husdiv.toml ripple_split --corner $(EDGE_CORNERS) --at fin=2.6e9 --at ain=0.4 \
	    --at ripple_front=0 --at ripple_back=1 --samples 0 -j $(MODEL_JOBS) --out build/edge-shift/split_back
	python3 model/edge_shift.py build/edge-shift --corners $(EDGE_CORNERS) --command "make edge-shift" \
	    > doc/edge-shift.md
