# =============================================================================================
# logic
# sar_ctrl: the asynchronous SAR and wake-up control (rtl/sar_ctrl.sv), its two simulation views
# and its benches. Self-contained: only LOGIC_* variables and logic* targets.
#   make logic        build/logic/sar_ctrl.vvp        Icarus compile for ngspice d_cosim
#                                                     (benches/include/sar_ctrl_cosim.spice)
#                     build/logic/sar_ctrl_cells.spice yosys synthesis to kit cells, as a SPICE
#                                                     .subckt with the cosim wrapper's port order
#   make logic-test   Icarus self-checking bench tests/logic/tb_sar_ctrl.sv, on the RTL and on the
#                     synthesised netlist (kit Verilog models, zero delay); fails unless both print
#                     failures = 0 and x_outputs = 0
#   make logic-check  ngspice check at tt of both views (benches/logic_cells_check.sp): the kit
#                     cells at transistor level, and the d_cosim view in the same stimulus
#   make logic-sta    OpenSTA of the synthesised netlist with rtl/sar_ctrl.sdc at the kit's slow
#                     and fast Liberty (build/logic/sta/); fails unless OpenSTA ran at both and
#                     every constrained path has a slack of 0 or more; not part of make test
# =============================================================================================
PDK_ROOT ?= /opt/pdk
LOGIC_DIR    := build/logic
LOGIC_SC     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB    := $(LOGIC_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SPICE  := $(LOGIC_SC)/spice/sg13g2_stdcell.spice
LOGIC_VMODEL := $(LOGIC_SC)/verilog/sg13g2_stdcell.v $(LOGIC_SC)/verilog/sg13g2_udp.v
LOGIC_INIT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
LOGIC_IVFLAGS := -gno-specify $(addprefix -l ,$(LOGIC_VMODEL))
LOGIC_LIB_slow := $(LOGIC_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
LOGIC_LIB_fast := $(LOGIC_SC)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

.PHONY: logic logic-test logic-check logic-sta

logic: $(LOGIC_DIR)/sar_ctrl.vvp $(LOGIC_DIR)/sar_ctrl_cells.spice

# The RTL instantiates kit cells. Their Verilog models are read as libraries, so only the cells
# used are elaborated and sar_ctrl stays the one top module that d_cosim takes. Their specify
# blocks (zero delays, some of a form Icarus refuses) are left out, as in the gate-level test, and
# Icarus's notes on them go to a log, shown if the compile fails.
$(LOGIC_DIR)/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 $(LOGIC_IVFLAGS) -s sar_ctrl -o $@ rtl/sar_ctrl.sv \
	  2> $(LOGIC_DIR)/sar_ctrl.iverilog.log || { cat $(LOGIC_DIR)/sar_ctrl.iverilog.log; exit 1; }

$(LOGIC_DIR)/sar_ctrl_cells.spice: rtl/sar_ctrl.sv scripts/synth_sar_ctrl.tcl scripts/yosys_json_to_spice.py
	mkdir -p $(LOGIC_DIR)
	LIB=$(LOGIC_LIB) OUTDIR=$(LOGIC_DIR) TMPDIR=/tmp TERM=dumb \
	  yosys -q -l $(LOGIC_DIR)/synth.log -c scripts/synth_sar_ctrl.tcl
	python3 scripts/yosys_json_to_spice.py $(LOGIC_DIR)/sar_ctrl_mapped.json $(LOGIC_SPICE) \
	  sar_ctrl $@

logic-test: $(LOGIC_DIR)/sar_ctrl_cells.spice
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 $(LOGIC_IVFLAGS) -o $(LOGIC_DIR)/tb_sar_ctrl_rtl.vvp tests/logic/tb_sar_ctrl.sv \
	  rtl/sar_ctrl.sv 2> $(LOGIC_DIR)/tb_sar_ctrl_rtl.iverilog.log \
	  || { cat $(LOGIC_DIR)/tb_sar_ctrl_rtl.iverilog.log; exit 1; }
	vvp -n $(LOGIC_DIR)/tb_sar_ctrl_rtl.vvp > $(LOGIC_DIR)/tb_sar_ctrl_rtl.log; rc=$$?; \
	  cat $(LOGIC_DIR)/tb_sar_ctrl_rtl.log; test $$rc -eq 0
	grep -qx 'failures = 0' $(LOGIC_DIR)/tb_sar_ctrl_rtl.log
	grep -qx 'x_outputs = 0' $(LOGIC_DIR)/tb_sar_ctrl_rtl.log
	iverilog -g2012 -gno-specify -o $(LOGIC_DIR)/tb_sar_ctrl_gates.vvp tests/logic/tb_sar_ctrl.sv \
	  $(LOGIC_DIR)/sar_ctrl_mapped.v $(LOGIC_VMODEL) 2> $(LOGIC_DIR)/tb_sar_ctrl_gates.iverilog.log
	vvp -n $(LOGIC_DIR)/tb_sar_ctrl_gates.vvp > $(LOGIC_DIR)/tb_sar_ctrl_gates.log; rc=$$?; \
	  cat $(LOGIC_DIR)/tb_sar_ctrl_gates.log; test $$rc -eq 0
	grep -qx 'failures = 0' $(LOGIC_DIR)/tb_sar_ctrl_gates.log
	grep -qx 'x_outputs = 0' $(LOGIC_DIR)/tb_sar_ctrl_gates.log

# The cell view runs the deck as written; the cosim view runs a copy whose include line names the
# wrapper with $ROOT replaced by this repository's root.
logic-check: logic
	rm -rf $(LOGIC_DIR)/run_cells $(LOGIC_DIR)/run_cosim
	mkdir -p $(LOGIC_DIR)/run_cells $(LOGIC_DIR)/run_cosim
	cp $(LOGIC_INIT) $(LOGIC_DIR)/run_cells/.spiceinit
	cp $(LOGIC_INIT) $(LOGIC_DIR)/run_cosim/.spiceinit
	sed 's|\$$ROOT|$(CURDIR)|g' benches/include/sar_ctrl_cosim.spice \
	  > $(LOGIC_DIR)/run_cosim/sar_ctrl_cosim.spice
	sed 's|^\.include \.\./build/logic/sar_ctrl_cells\.spice|.include $(CURDIR)/$(LOGIC_DIR)/run_cosim/sar_ctrl_cosim.spice|' \
	  benches/logic_cells_check.sp > $(LOGIC_DIR)/run_cosim/logic_cosim_check.sp
	grep -q 'run_cosim/sar_ctrl_cosim.spice' $(LOGIC_DIR)/run_cosim/logic_cosim_check.sp
	cd $(LOGIC_DIR)/run_cells && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/logic_cells_check.sp \
	  > run.log 2>&1; rc=$$?; grep -E '^(FAIL|failures|t_|cmpck_|supply_)' run.log; test $$rc -eq 0
	grep -qx 'failures = 0' $(LOGIC_DIR)/run_cells/run.log
	cd $(LOGIC_DIR)/run_cosim && PDK=ihp-sg13g2 ngspice -b logic_cosim_check.sp \
	  > run.log 2>&1; rc=$$?; grep -E '^(FAIL|failures|t_|cmpck_|supply_)' run.log; test $$rc -eq 0
	grep -qx 'failures = 0' $(LOGIC_DIR)/run_cosim/run.log

# A log without both slack figures fails too (OpenSTA stops a script at its first error), and so
# do a constraint that names nothing, a register left unclocked and a corner with no timed path.
logic-sta: $(LOGIC_DIR)/sar_ctrl_cells.spice
	rm -rf $(LOGIC_DIR)/sta
	mkdir -p $(LOGIC_DIR)/sta
	for pair in slow:$(LOGIC_LIB_slow) fast:$(LOGIC_LIB_fast); do \
	  corner=$${pair%%:*}; log=$(LOGIC_DIR)/sta/sta_$$corner.log; \
	  CORNER=$$corner LIB=$${pair#*:} NETLIST=$(LOGIC_DIR)/sar_ctrl_mapped.v \
	    SDC=rtl/sar_ctrl.sdc OUTDIR=$(LOGIC_DIR)/sta sta -no_init -no_splash -exit scripts/sta_sar_ctrl.tcl \
	    > $$log 2>&1 || { cat $$log; echo "logic-sta: OpenSTA failed at $$corner"; exit 1; }; \
	  grep -E '^(logic_sta|setup_slack_ns|hold_slack_ns|sdc_problems|unconstrained)' $$log; \
	  grep -qx 'sdc_problems = 0' $$log || { echo "logic-sta: constraint problems at $$corner"; exit 1; }; \
	  for figure in setup_slack_ns hold_slack_ns; do \
	    value=$$(sed -n "s/^$$figure = //p" $$log); \
	    if [ -z "$$value" ]; then echo "logic-sta: no $$figure at $$corner"; exit 1; fi; \
	    awk -v v="$$value" 'BEGIN { exit !(v >= 0 && v < 1e6) }' || \
	      { echo "logic-sta: $$figure = $$value at $$corner"; exit 1; }; \
	  done; \
	done
# end of logic
# =============================================================================================

# =============================================================================================
# project: tables, plans, the main job, the tests and the sign-off
#   make tables     gm/ID and delay tables of sg13_lv devices (scripts/gmid_tables.py -> tables/)
#   make sarq-plan  the sarq bench's test plan (scripts/sarq_plan.py -> benches/include/sarq_plan.*)
#   make sim        the main job: the whole modulator on transistors at typical, loop_sine and loop_dc
#                   at +0.5 FS side by side (build/sim/), their figures printed, the output spectrum
#                   and the codes as build/sim/spectrum_tt.png and build/sim/dc_codes.png
#   make deps       the Python packages that the project imports (requirements.txt); sim, test and
#                   the sweeps install them first
#   make sine-sweep loop_sine at tt with the tone on bins 1, 3, 7, 11 and 15, at ss_cold on bins 3
#                   and 7 and at ff_hot on bin 3, side by side (build/sine_sweep/): doc/sine_sweep.md and
#                   doc/img/sndr_vs_freq.png (scripts/sine_sweep.py); fails unless every run finished
#   make dc-sweep   loop_dc at tt at 18 DC inputs, -0.85 ... +0.85 FS, 8 at a time (build/dc_sweep/):
#                   doc/dc_sweep.md and doc/img/dc_transfer.png (scripts/dc_sweep.py,
#                   scripts/plot_dc_transfer.py); about 20 minutes of one core a run; fails unless
#                   every run finished
#   make test       what CI runs: logic views, logic bench, pytest, signoff run, signoff/pending
# signoff runs 8 benches side by side on the 8 cores (one ngspice thread each): the 9 loop_dc runs
# come first in the specification's row order, loop_sine starts when the first of them ends.
# scripts/bench_times.py prints each run's wall time and its cost a cycle.
# =============================================================================================
PYTHON ?= python3

.PHONY: deps tables sarq-plan sim dc-sweep sine-sweep pytest signoff test

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt

tables:
	$(PYTHON) scripts/gmid_tables.py tt ss_cold ff_hot

sarq-plan:
	$(PYTHON) scripts/sarq_plan.py

SIM_DIR := build/sim

sim: deps logic
	mkdir -p $(SIM_DIR)
	signoff sim signoff/ctdsm.toml loop_dc --corner tt --at vin_fs=0.5 --out $(SIM_DIR)/loop_dc \
	  > $(SIM_DIR)/loop_dc.log 2>&1 & \
	signoff sim signoff/ctdsm.toml loop_sine --corner tt --out $(SIM_DIR)/loop_sine \
	  > $(SIM_DIR)/loop_sine.log 2>&1; rc=$$?; \
	wait $$!; rc2=$$?; cat $(SIM_DIR)/loop_dc.log $(SIM_DIR)/loop_sine.log; test $$rc -eq 0 -a $$rc2 -eq 0
	$(PYTHON) scripts/plot_loop.py --sim $(SIM_DIR) $(SIM_DIR)/loop_sine/spec/loop_sine/tt \
	  $$(ls -d $(SIM_DIR)/loop_dc/spec/loop_dc/tt*)
	@echo "plots: $(SIM_DIR)/spectrum_tt.png $(SIM_DIR)/dc_codes.png"

SINE_SWEEP_DIR := build/sine_sweep

sine-sweep: deps logic
	$(PYTHON) scripts/sine_sweep.py run $(SINE_SWEEP_DIR) --jobs 8
	$(PYTHON) scripts/sine_sweep.py collect $(SINE_SWEEP_DIR)

DC_SWEEP_DIR := build/dc_sweep

dc-sweep: deps logic
	$(PYTHON) scripts/dc_sweep.py run $(DC_SWEEP_DIR) --jobs 8
	$(PYTHON) scripts/dc_sweep.py collect $(DC_SWEEP_DIR); rc=$$?; \
	$(PYTHON) scripts/plot_dc_transfer.py $(DC_SWEEP_DIR) || rc=1; test $$rc -eq 0

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps logic
	@start=$$(date +%s); \
	signoff run -j 8 signoff/ctdsm.toml > build/signoff_run.log 2>&1; rc=$$?; \
	cat build/signoff_run.log; \
	echo "signoff run took $$(( ($$(date +%s) - start) / 60 )) minutes"; \
	$(PYTHON) scripts/bench_times.py build/signoff/ctdsm || rc=1; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	test $$rc -eq 0

test: logic logic-test pytest signoff

# =============================================================================================
# crossed: the short bench of each block once at each crossed corner of benches/crossed/crossed.toml
# (process, supply and temperature crossed beyond the three locked corners), one sample, outside CI.
#   make crossed    ota_loop, bias_start, comp_speed, cdac_step, rdac_unit (nominal, --samples 0) at
#                   the six crossings, then pd at the two crossings that are fast and 125 C, as
#                   the pd_current row is; two ngspice runs at once;
#                   prints each run's figures and fails if any run fails. Runs: build/wa_crossed/.
#                   `make crossed CROSSED_PD=` leaves out the pd runs (about 40 minutes each).
#                   Results and the rows they are set against: doc/crossed_corners.md.
# =============================================================================================
CROSSED_CFG     := benches/crossed/crossed.toml
CROSSED_DIR     := build/wa_crossed
CROSSED_CORNERS := ff_lv_hot ss_hv_cold ss_rcbcs_cold ff_rcwcs_hot sf_lv_hot fs_lv_cold
CROSSED_BENCHES := ota_loop bias_start comp_speed cdac_step rdac_unit
CROSSED_PD      := ff_lv_hot ff_rcwcs_hot

.PHONY: crossed

crossed: logic
	signoff validate $(CROSSED_CFG)
	rm -rf $(CROSSED_DIR)
	mkdir -p $(CROSSED_DIR)
	@( for b in $(CROSSED_BENCHES); do for c in $(CROSSED_CORNERS); do echo "$$b $$c"; done; done; \
	  for c in $(CROSSED_PD); do echo "pd $$c"; done ) > $(CROSSED_DIR)/runs.txt
	@xargs -P 2 -L 1 sh -c 'signoff sim $(CROSSED_CFG) $$0 --corner $$1 --samples 0 \
	  --out $(CROSSED_DIR)/$$0_$$1 > $(CROSSED_DIR)/$$0_$$1.log 2>&1; \
	  echo "$$0 $$1 rc=$$?" >> $(CROSSED_DIR)/status.txt' < $(CROSSED_DIR)/runs.txt
	@for b in $(CROSSED_BENCHES) pd; do for c in $(CROSSED_CORNERS); do \
	  f=$(CROSSED_DIR)/$${b}_$$c.log; if test -f $$f; then head -1 $$f; fi; done; done
	@cat $(CROSSED_DIR)/status.txt
	@test $$(wc -l < $(CROSSED_DIR)/status.txt) -eq $$(wc -l < $(CROSSED_DIR)/runs.txt)
	@! grep -v 'rc=0$$' $(CROSSED_DIR)/status.txt
# end of crossed
# =============================================================================================
