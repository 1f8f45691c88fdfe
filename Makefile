# rx_frontend: build and test targets.
#   make netlists   leaf netlists from the xschem schematics into build/
#   make eye        the main job: PRBS7 eyes at typical for 30, 37.5 and 300 uA, with a plot
#   make layout     the drawn leaves' layouts (Magic) into build/layout/CELL.gds, and
#                   the macro's LEF, whose pins must lie on its outline (tools/lef_pins.py)
#   make merged     their extractions with parallel fingers joined, build/merged/CELL.spice
#   make layout-plot  the pictures of the core and of the macro, doc/*_layout.png
#   make test       what CI runs: unit tests, then signoff on each configuration
#   make crossings  the block benches once at the crossings, outside CI and make test
#   make lane-crossings  the LA's la_ac at the crossings of its two supplies (outside CI)
#   make lane-eye-plot  the lane's eyes at tt, doc/lane_eye_tt.png (outside CI)
#   make trim-plots the trim over 30 mismatch samples at ss_cold and ss_hot, and its
#                   datasheet plot doc/offset_trim.png, outside CI and make test
#   make nf-mismatch  how the kit's mismatch scales with fingers (outside CI)
#   make logic, flow, flow-plot   the trim register (see its section below)
#   make long-run   the whole PRBS15 period on the transistors at tt and ss_hot,
#                   with the model's PRBS15 eye beside it (outside CI, hours)
#   make psrr-plot  the supply-rejection curves, doc/psrr.png (outside CI)
#   make model-plots  the model's datasheet plots at tt (doc/zt_model_tt.png,
#                   doc/noise_density.png, doc/eye_prbs15.png), outside CI
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := tia_core bias_tree out_buffer trim_dac supply_filter limiting_amp
NETLISTS   := $(CELLS:%=build/%.spice)
XHOME      := $(CURDIR)/build/xschem_home

.PHONY: netlists
netlists: $(NETLISTS)

# xschem needs a ~/.xschem; give it one of its own so an empty HOME works.
build/%.spice: cells/%.sch
	@mkdir -p build $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---- the drawn leaves: one Magic script each (layout/CELL.tcl, sourcing
# layout/lib.tcl) into build/layout/CELL.gds; every script runs each time ----
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := tia_core out_buffer trim_dac bias_tree supply_filter rx_frontend
.PHONY: layout
layout:
	@set -e; for c in $(DRAWN); do \
	  rm -f build/layout/$$c.gds build/layout/$$c.lef; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null; \
	  test -s build/layout/$$c.gds || { echo "layout/$$c.tcl wrote no GDS"; exit 1; }; \
	done
	python3 tools/lef_pins.py build/layout/rx_frontend.lef

# ---- the netlists that the models configuration simulates: Magic's extraction
# of each drawn cell (signoff extract, which runs the match), its parallel
# fingers joined by tools/merge_fingers.py into build/merged/CELL.spice. Magic's
# netlist comes from each cell's own configuration (kind analog, the macro's is
# rx_frontend_macro): the models configuration names the merged netlists as
# `extracted`, so its extract would hand those back ----
.PHONY: merged
merged: netlists layout
	@set -e; for c in $(DRAWN); do \
	  cfg=signoff/$$c.toml; test $$c != rx_frontend || cfg=signoff/rx_frontend_macro.toml; \
	  rm -f build/extracted/$$c.spice build/merged/$$c.spice; \
	  signoff extract $$cfg $$c; \
	  test -s build/extracted/$$c.spice || { echo "signoff extract wrote no build/extracted/$$c.spice"; exit 1; }; \
	  python3 tools/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; \
	  test -s build/merged/$$c.spice || { echo "no build/merged/$$c.spice"; exit 1; }; \
	done

# its picture for the datasheet, drawn by KLayout's Python module
KLAYOUT_PY ?= $(PYTHON_EXE)
.PHONY: layout-plot
layout-plot: layout
	@test -n "$(KLAYOUT_PY)" || { echo "set PYTHON_EXE (or KLAYOUT_PY) to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PY) tools/plot_layout.py --gds build/layout/tia_core.gds \
	  --lyp $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --out doc/tia_core_layout.png
	$(KLAYOUT_PY) tools/plot_layout.py --gds build/layout/rx_frontend.gds \
	  --lyp $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --out doc/rx_frontend_layout.png --width 900

# ---- Python for the project's own scripts and tests: a venv inside build/ ----
VENV   := build/venv
PY     := $(VENV)/bin/python
PYPKGS := numpy pytest matplotlib

.PHONY: setup
setup: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PYPKGS)
	touch $@

# ---- the main job: PRBS7 eyes at typical, 30, 37.5 (50 uApp) and 300 uA average ----
EYE_RUNS := build/signoff/rx_frontend.sim.eye/spec/eye
.PHONY: eye
eye: setup netlists layout merged
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml eye --corner tt --at iavg=30u,37.5u,300u
	$(PY) tools/plot_eye.py --out doc/eye_tt.png \
	  "30 uA=$(EYE_RUNS)/tt_iavg_30u/eye.txt" "37.5 uA=$(EYE_RUNS)/tt_iavg_37.5u/eye.txt" \
	  "300 uA=$(EYE_RUNS)/tt_iavg_300u/eye.txt"

# ---- the datasheet's lane eyes at tt: dout and la_out at 7.5, 37.5 and 300 uA ----
LANE_EYE_RUN := build/signoff/rx_frontend.sim.lane_eye/spec/lane_eye/tt
.PHONY: lane-eye-plot
lane-eye-plot: setup netlists layout merged
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml lane_eye --corner tt
	$(PY) tools/plot_lane_eye.py --out doc/lane_eye_tt.png "7.5 uA=$(LANE_EYE_RUN)/lane_eye_7u5.txt" \
	  "37.5 uA=$(LANE_EYE_RUN)/lane_eye_37u5.txt" "300 uA=$(LANE_EYE_RUN)/lane_eye_300u.txt"

# ---- the datasheet's transimpedance curves at the corners ----
AC_RUNS := build/signoff/rx_frontend.sim.ac/spec/ac
.PHONY: plots
plots: eye
	@for c in tt ss_hot ff_cold; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml ac --corner $$c --samples 0 || exit 1; \
	  cp $(AC_RUNS)/$$c/zt_00-30u.txt build/zt_$$c.txt; \
	done
	$(PY) tools/plot_zt.py --out doc/zt_corners.png \
	  "tt 30 uA=build/zt_tt.txt" "ss_hot 30 uA=build/zt_ss_hot.txt" "ff_cold 30 uA=build/zt_ff_cold.txt"

# ---- the datasheet's supply-rejection curves at three corners ----
PSRR_RUNS := build/signoff/rx_frontend.sim.psrr/spec/psrr
.PHONY: psrr-plot
psrr-plot: setup netlists layout merged
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml psrr --corner tt,ss_cold,ff_hot --samples 0 -j 3
	$(PY) tools/plot_psrr.py --out doc/psrr.png \
	  "tt=$(PSRR_RUNS)/tt/psrr.txt" "ss_cold=$(PSRR_RUNS)/ss_cold/psrr.txt" "ff_hot=$(PSRR_RUNS)/ff_hot/psrr.txt"

# ---- the model's datasheet plots, from the model bench's run at tt ----
MODEL_RUN := build/signoff/rx_frontend.sim.model/spec/model/tt
.PHONY: model-plots
model-plots: setup netlists layout merged
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml model --corner tt --samples 0
	$(PY) tools/plot_model.py --run $(MODEL_RUN) --corner tt --outdir doc

# ---- tests: the project's own, then signoff on every configuration ----
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: test unit signoff
test: unit signoff
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

unit: setup
	$(PY) -m pytest -q tests

signoff: setup netlists layout merged
	@set -e; for c in $(CONFIGS); do \
	  echo "---- signoff run $$c"; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$c; \
	done

# ---- the block benches at the crossings: once, outside CI and make test ----
# signoff/crossings/rx_frontend.toml is the sign-off configuration with three
# more corners (it lies outside signoff/*.toml, so `make test` never runs it).
# signoff judges the project's rows at those corners; its table and values
# are kept in build/crossings/ and printed, and the exit status is signoff's.
CROSS_CFG     := signoff/crossings/rx_frontend.toml
CROSS_BENCHES := core_ac buffer_ac bias_op dac_steps dark ref_step
CROSS_CORNERS := ff_hot_1v62,ss_cold_rclow,ff_cold_rchigh
CROSS_J       ?= 2
.PHONY: crossings
crossings: setup netlists layout merged
	@mkdir -p build/crossings; start=$$(date +%s); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CROSS_CFG) $(CROSS_BENCHES) \
	  --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_J) --out build/crossings/run \
	  2>&1 | tee build/crossings/sim.log; rc=$${PIPESTATUS[0]}; \
	cp build/crossings/run/spec/table.md build/crossings/run/spec/values.csv build/crossings/ || exit 1; \
	echo "---- build/crossings/table.md"; cat build/crossings/table.md; \
	echo "---- build/crossings/values.csv"; cat build/crossings/values.csv; \
	echo "crossings: $$(( $$(date +%s) - start )) s, signoff sim exit status $$rc"; \
	exit $$rc

# ---- the LA's shortest bench (la_ac) at the crossings of its two supplies:
# vdd 1.62 V with vdd_la 1.98 V at both slow corners, vdd 1.98 V with vdd_la
# 1.62 V at both fast corners (la_source's dvla), and both at 1.62 V at ff, 100 C
# (the crossings configuration's corner ff_hot_1v62); once, outside CI ----
.PHONY: lane-crossings
lane-crossings: setup netlists layout merged
	@mkdir -p build/lane_crossings; start=$$(date +%s); rc=0; \
	for run in "ss_cold,ss_hot dvla=0.36" "ff_cold,ff_hot dvla=-0.36" "ff_hot_1v62 dvla=0"; do \
	  set -- $$run; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CROSS_CFG) la_ac --corner $$1 --at $$2 \
	    --samples 0 -j 2 --out build/lane_crossings/$$1 2>&1 | tee -a build/lane_crossings/sim.log; \
	  test $${PIPESTATUS[0]} -eq 0 || rc=1; \
	done; \
	echo "lane-crossings: $$(( $$(date +%s) - start )) s, exit status $$rc"; exit $$rc

# ---- the long transistor run: the whole PRBS15 period at 37.5 uA average on
# the transistors at tt and ss_hot (benches/eye_long.sp), and the model's
# PRBS15 eye at the same corners; outside CI. It simulates the macro's
# finger-merged extraction (make merged), as every bench of the sign-off
# configuration does; LONG_FLAGS = --schematic runs the schematics instead.
# The exit status is signoff's.
LONG_RUN := build/long_run
LONG_FLAGS ?=
.PHONY: long-run
long-run: setup netlists layout merged
	@mkdir -p $(LONG_RUN); start=$$(date +%s); \
	$(PY) tools/prbs15_pwl.py $(LONG_RUN)/prbs15_pwl.spice || exit 1; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/long/rx_frontend.toml eye_long model \
	  --corner tt,ss_hot --samples 0 $(LONG_FLAGS) -j 4 --out $(LONG_RUN)/run \
	  2>&1 | tee $(LONG_RUN)/sim.log; rc=$${PIPESTATUS[0]}; \
	echo "long-run: $$(( $$(date +%s) - start )) s, signoff sim exit status $$rc"; \
	exit $$rc

# ---- the trim's datasheet plot: once, outside CI and make test ----
# The command bench `trim` at both slow corners, 30 samples each, in one run;
# each run's trim.csv feeds tools/plot_trim.py. The exit status is signoff's.
TRIM_RUN := build/trim_plots/run
.PHONY: trim-plots
trim-plots: setup netlists layout merged
	@mkdir -p build/trim_plots; start=$$(date +%s); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml trim \
	  --corner ss_cold,ss_hot --samples 30 -j 2 --out $(TRIM_RUN) \
	  2>&1 | tee build/trim_plots/sim.log; rc=$${PIPESTATUS[0]}; \
	echo "trim-plots: $$(( $$(date +%s) - start )) s, signoff sim exit status $$rc"; \
	test $$rc -eq 0 || exit $$rc; \
	$(PY) tools/plot_trim.py --out doc/offset_trim.png $(TRIM_RUN)/spec/trim/ss_*_sample_*/trim.csv

# ---- how the kit's mismatch scales with fingers: one nf-finger device against
# nf one-finger devices (the schematic's form against the extracted core's);
# once, outside CI; the figures are in the design notes ----
.PHONY: nf-mismatch
nf-mismatch: setup
	$(PY) tools/nf_mismatch.py --copies 500 --seed 1 --work build/nf_mismatch

# ---- the trim register: its Icarus benches, its flow, its layout picture ----
#   make logic       trim_reg's self-checking bench and reset test (Icarus)
#   make flow        trim_reg through the stock OpenROAD flow (sky130hd) into build/flow
#   make flow-plot   its routed layout, doc/trim_reg_layout.png
.PHONY: logic flow flow-plot
logic:
	tb/run_logic.sh

flow:
	tclsh flow/run_flow.tcl

TRIM_REG_GDS := build/flow/results/sky130hd/trim_reg/base/6_final.gds
flow-plot: flow
	@test -n "$(KLAYOUT_PY)" || { echo "set PYTHON_EXE (or KLAYOUT_PY) to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PY) tools/plot_layout.py --gds $(TRIM_REG_GDS) \
	  --lyp $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --out doc/trim_reg_layout.png --width 600

# ---- the datasheet's table: every bench once with its rows' own corners and
# samples (one bench a run, as signoff sim runs it), then the table of min,
# typical and max (doc/datasheet_table.rst, generated by tools/ds_table.py);
# outside CI and make test. DS_J workers for each run. A run whose rows are
# missed still gives the table its figures (the misses are printed; they stand
# in signoff/pending); a run that fails otherwise stops the target.
comma := ,
space := $(empty) $(empty)
DS_BENCHES := ac noise eye dark core_ac buffer_ac bias_op dac_steps ref_step trim model logic flow
DS_J       ?= 8
.PHONY: datasheet-runs datasheet-table
datasheet-runs: setup netlists layout merged
	@set -e; mkdir -p build/datasheet; for b in $(DS_BENCHES); do \
	  start=$$(date +%s); \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/rx_frontend.toml $$b -j $(DS_J) \
	    --out build/datasheet/$$b > build/datasheet/$$b.log 2>&1 || rc=$$?; \
	  if [ -n "$${rc:-}" ]; then \
	    grep -q '^row .*, missed' build/datasheet/$$b.log && test -s build/datasheet/$$b/spec/values.csv \
	      || { tail -20 build/datasheet/$$b.log; exit 1; }; \
	    grep '^row .*, missed' build/datasheet/$$b.log; unset rc; \
	  fi; \
	  echo "$$b: $$(( $$(date +%s) - start )) s"; \
	done
datasheet-table:
	$(PY) tools/ds_table.py --out doc/datasheet_table.rst --benches $(subst $(space),$(comma),$(DS_BENCHES)) \
	  $(foreach b,$(DS_BENCHES),build/datasheet/$(b)/spec/values.csv)

# ---- the same for the lane (the LA from its schematic): doc/datasheet_lane_table.rst ----
LANE_DS_BENCHES := la_ac la_noise dcoc_step lane_eye lane_pdown lane_power lane_wake lane_zt lane_trim lane_model
.PHONY: datasheet-lane-runs datasheet-lane-table
datasheet-lane-runs:
	$(MAKE) datasheet-runs DS_BENCHES="$(LANE_DS_BENCHES)"
datasheet-lane-table:
	$(PY) tools/ds_table.py --out doc/datasheet_lane_table.rst --benches $(subst $(space),$(comma),$(LANE_DS_BENCHES)) \
	  --runs "the runs of make datasheet-lane-runs" $(foreach b,$(LANE_DS_BENCHES),build/datasheet/$(b)/spec/values.csv)
