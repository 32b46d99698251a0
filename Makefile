# Boot oscillator build and checks

PYTHON ?= python3
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias_tree timing_cap comparator phase_latch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/boot_osc.toml

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout layout-rules test check osc size stage-study crossings restart-mismatch datasheet-runs plots signoff clean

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

layout: build/gds/comparator.gds build/extracted/comparator_merged.spice

# Draw the comparator in Magic, then add the EXTBlock that Magic leaves out over rppd
# Magic can stop on a script error and still exit 0, so the GDS is removed first and checked after.
build/gds/comparator.gds: layout/comparator.tcl layout/extblock.py
	@mkdir -p build/gds
	@echo "layout comparator"
	@rm -f $@
	@LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null > build/gds/comparator.log 2>&1 || true
	@test -s $@ || { echo "magic wrote no GDS for comparator"; cat build/gds/comparator.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

# Extract the comparator and merge its identical parallel fingers, which halves its simulation time
build/extracted/comparator_merged.spice: build/gds/comparator.gds build/netlist/comparator.spice
	signoff extract signoff/comparator.toml comparator -D extracted=
	$(PYTHON) -m bootosc.reduce_netlist build/extracted/comparator.spice -o $@

# Measure LU.b and the wide-metal spaces of the drawn comparator, and check its port labels
# signoff run holds the figures to their rows through the layout_rules bench.
layout-rules: build/gds/comparator.gds build/extracted/comparator_merged.spice build/.deps
	$(PYTHON) -m bootosc.layout_rules $< --cell comparator --netlist build/extracted/comparator_merged.spice

# Install the Python packages once
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: build/.deps
	$(PYTHON) -m pytest -q tests

# Run the tests, then sign off every configuration
# The comparator's configuration runs beside the whole oscillator's on one more core, and its log is
# printed when both are done. It takes about 2 minutes, so the whole oscillator keeps all eight cores
# for the rest of its run. A configuration added here needs its share of the cores.
JOBS ?= 8
check: netlist layout test
	@mkdir -p build/logs
	@status=0; \
	signoff run signoff/comparator.toml -j 1 > build/logs/signoff_comparator.log 2>&1 & comparator=$$!; \
	echo "signoff run signoff/boot_osc.toml -j $(JOBS)"; \
	signoff run signoff/boot_osc.toml -j $(JOBS) || status=1; \
	wait $$comparator || status=1; \
	echo "signoff run signoff/comparator.toml -j 1"; cat build/logs/signoff_comparator.log; \
	for config in $(filter-out %.limits.toml signoff/boot_osc.toml signoff/comparator.toml,$(wildcard signoff/*.toml)); do \
	  echo "unscheduled configuration $$config"; status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

osc: netlist layout build/.deps
	signoff sim $(CONFIG) osc --corner typ_1p20V_27C

# Size the comparator from its one-stage bench
size: netlist build/.deps
	$(PYTHON) scripts/size_comparator.py --corner typ_1p20V_27C --out build/runs/size_typ

# Sweep the preamplifier stage count and redraw doc/plots/stage_study.png
stage-study: netlist build/.deps
	$(PYTHON) scripts/stage_study.py --corner typ_1p20V_27C --out build/runs/stage_study

# Run each block's shortest benches at the crossings of transistor and passive corners, outside CI
crossings: netlist layout build/.deps
	$(PYTHON) scripts/crossings.py --out build/runs/crossings --parallel 3 --jobs 2

# Run the benches behind the datasheet's curves, outside CI
RUNS := build/runs/main
CORNERS := typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C

datasheet-runs: netlist layout build/.deps
	for corner in typ_1p20V_27C slow_1p08V_m40C fast_1p32V_105C; do \
	  signoff sim $(CONFIG) trim --corner $$corner -j 2 --out $(RUNS)/ext_trim_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) temperature_sweep --corner typ_1p20V_27C -j 2 --out $(RUNS)/ext_temperature_sweep_typ
	signoff sim signoff/comparator.toml comparator --corner $(CORNERS) --at temp=-40,-10,27,60,105 -j 2 --out $(RUNS)/cmp_temp_sweep
	signoff sim $(CONFIG) iref_loss --corner typ_1p20V_27C -j 1 --out $(RUNS)/ext_iref_loss_typ
	signoff sim $(CONFIG) calibration -j 1 --out $(RUNS)/ext_calibration
	signoff sim $(CONFIG) wake pd_current --corner $(CORNERS) -j 3 --out $(RUNS)/ext_wake
	for corner in typ_1p20V_27C slow_1p08V_m40C fast_1p32V_105C; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(RUNS)/ext_model_$$corner || exit 1; \
	done

# Sample the bias tree's restart over 30 fixed-seed mismatch draws at each corner, outside CI
# The rows exist only in this configuration, which includes the sign-off one and adds the samples.
restart-mismatch: netlist
	@mkdir -p build
	printf '%s\n' 'include = "signoff/boot_osc.toml"' '' \
	  '[[spec]]' 'name = "restart_ready_error_mismatch"' 'figure = "bias_restart.ready_error_pct"' 'max = 1.0' 'unit = "%"' 'samples = 30' \
	  'about = "charging current error from bias_ready rising on, after pd falls"' '' \
	  '[[spec]]' 'name = "restart_powerup_error_mismatch"' 'figure = "bias_restart.powerup_ready_error_pct"' 'max = 1.0' 'unit = "%"' 'samples = 30' \
	  'about = "charging current error from bias_ready rising on, after a power-up from 0 V"' '' \
	  '[[spec]]' 'name = "restart_short_pd_error_mismatch"' 'figure = "bias_restart.shortpd_ready_error_pct"' 'max = 1.0' 'unit = "%"' 'samples = 30' \
	  'about = "charging current error from bias_ready rising on, after a 2 ns power-down"' > build/restart_mismatch.toml
	signoff sim build/restart_mismatch.toml bias_restart --corner $(CORNERS) --samples 30 -j 8 --out $(RUNS)/ext5_restart_mc

# Redraw the datasheet's curves and print the error budget from those runs
plots: build/.deps
	$(PYTHON) scripts/plot_trim.py $(RUNS)/ext_trim_typ_1p20V_27C $(RUNS)/ext_trim_slow_1p08V_m40C $(RUNS)/ext_trim_fast_1p32V_105C
	$(PYTHON) scripts/plot_datasheet.py temperature $(RUNS)/ext_temperature_sweep_typ
	$(PYTHON) scripts/plot_datasheet.py delay $(RUNS)/cmp_temp_sweep
	$(PYTHON) scripts/plot_datasheet.py calibration $(RUNS)/ext_calibration/spec/calibration/typ_1p20V_27C/calibration_trace.txt
	$(PYTHON) scripts/plot_datasheet.py wake $(RUNS)/ext_wake
	$(PYTHON) scripts/error_budget.py $(RUNS)/ext_model_typ_1p20V_27C/spec/model/typ_1p20V_27C/model_parameters.txt \
	  ss=$(RUNS)/ext_model_slow_1p08V_m40C/spec/model/slow_1p08V_m40C/model_parameters.txt \
	  ff=$(RUNS)/ext_model_fast_1p32V_105C/spec/model/fast_1p32V_105C/model_parameters.txt \
	  --temperatures $(RUNS)/ext_calibration/spec/calibration/typ_1p20V_27C/model_parameters.txt

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
