# Husdiv prescaler: netlists, main run, tests and sweeps

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists schematics main test unit signoff budget budget-measure sweep-fine clean

# MAIN JOB
# the divide bench at tt, 2.5 GHz, 400 mVppd: counts and supply current
all: main

# the Python packages that the counting code and the tests import
deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

main: deps netlists
	signoff sim signoff/husdiv.toml divide --corner tt --at fin=2.5e9 --at ain=0.4 --samples 0

# TESTS (CI)
test: deps netlists unit signoff

unit:
	python3 -m pytest -q tests
	python3 budget/budget.py

# every configuration whole, with its wall time; FAIL or ERROR stops here
signoff: netlists
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "signoff run $$config: $$(( $$(date +%s) - start )) s wall"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "signoff/pending:"; cat signoff/pending

budget:
	python3 budget/budget.py

# block benches at every corner and one timed whole-circuit run, into budget/measured.toml
BLOCK_BENCHES := bias_op inbuf_gain div45_divide div45_sens lshift_delay div8_func div8_delay
budget-measure: deps netlists
	signoff sim signoff/husdiv.toml $(BLOCK_BENCHES) --corner tt,ss_hot,ss_cold,ff_cold --out build/budget
	start=$$(date +%s); \
	signoff sim signoff/husdiv.toml divide --corner tt --at fin=2.5e9 --at ain=0.4 --samples 0 -j 1 \
	    --out build/budget-divide; \
	seconds=$$(( $$(date +%s) - start )); \
	python3 budget/collect.py build/budget $$seconds > build/measured.toml
	mv build/measured.toml budget/measured.toml
	python3 budget/budget.py

netlists: $(NETLISTS)

# the leaf schematics are typed out from their device lists
schematics:
	cd xschem && python3 leaves.py

# LEAF NETLISTS
# xschem needs a user folder, which an empty HOME lacks
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@test -s $@

# DR-6: fin from 2.0 to 2.8 GHz in 25 MHz steps at ff_cold and ss_cold, every count to a CSV
SWEEP_FINS := $(shell python3 -c "print(','.join('%.4e' % (2.0e9 + 25e6 * k) for k in range(33)))")
sweep-fine: deps netlists
	-signoff sim signoff/husdiv.toml divide --corner ff_cold,ss_cold --at fin=$(SWEEP_FINS) --at ain=0.4 \
	    --samples 0 --out build/sweep
	python3 benches/sweep_table.py build/sweep doc/sweep-fine.csv

clean:
	rm -rf build
