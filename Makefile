# Husdiv prescaler: netlists, main run, tests and sweeps

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists schematics main test unit signoff budget sweep-fine clean

# MAIN JOB
# the divide bench at tt, 2.5 GHz, 400 mVppd: counts and supply current
all: main

main: netlists
	signoff sim signoff/husdiv.toml divide --corner tt --at fin=2.5e9 --at ain=0.4 --samples 0

# TESTS (CI)
test: netlists unit signoff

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

clean:
	rm -rf build
