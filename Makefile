# Boot oscillator build and checks

PYTHON ?= python3
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_tree timing_cap comparator phase_latch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/boot_osc.toml

.PHONY: all netlist test check osc size stage-study signoff clean

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf
# xschem can exit 1 without a netlist when HOME has no .xschem, so the folder is made and the output checked.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $< > build/netlist/$*.log 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# Install the Python packages once
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: build/.deps
	$(PYTHON) -m pytest -q tests

# Run the tests, then sign off every configuration
check: netlist test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

osc: netlist build/.deps
	signoff sim $(CONFIG) osc --corner typ_1p20V_27C

# Size the comparator from its one-stage bench
size: netlist
	$(PYTHON) scripts/size_comparator.py --corner typ_1p20V_27C --out build/runs/size_typ

# Sweep the preamplifier stage count and redraw doc/plots/stage_study.png
stage-study: netlist
	$(PYTHON) scripts/stage_study.py --corner typ_1p20V_27C --out build/runs/stage_study

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
