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
# =============================================================================================
PDK_ROOT ?= /opt/pdk
LOGIC_DIR    := build/logic
LOGIC_SC     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB    := $(LOGIC_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SPICE  := $(LOGIC_SC)/spice/sg13g2_stdcell.spice
LOGIC_VMODEL := $(LOGIC_SC)/verilog/sg13g2_stdcell.v $(LOGIC_SC)/verilog/sg13g2_udp.v
LOGIC_INIT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: logic logic-test logic-check

logic: $(LOGIC_DIR)/sar_ctrl.vvp $(LOGIC_DIR)/sar_ctrl_cells.spice

$(LOGIC_DIR)/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ rtl/sar_ctrl.sv

$(LOGIC_DIR)/sar_ctrl_cells.spice: rtl/sar_ctrl.sv scripts/synth_sar_ctrl.tcl scripts/yosys_json_to_spice.py
	mkdir -p $(LOGIC_DIR)
	LIB=$(LOGIC_LIB) OUTDIR=$(LOGIC_DIR) TMPDIR=/tmp TERM=dumb \
	  yosys -q -l $(LOGIC_DIR)/synth.log -c scripts/synth_sar_ctrl.tcl
	python3 scripts/yosys_json_to_spice.py $(LOGIC_DIR)/sar_ctrl_mapped.json $(LOGIC_SPICE) \
	  sar_ctrl $@

logic-test: $(LOGIC_DIR)/sar_ctrl_cells.spice
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/tb_sar_ctrl_rtl.vvp tests/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv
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
# end of logic
# =============================================================================================

# =============================================================================================
# project: tables, plans, the main job, the tests and the sign-off
#   make tables     gm/ID and delay tables of sg13_lv devices (scripts/gmid_tables.py -> tables/)
#   make sarq-plan  the sarq bench's test plan (scripts/sarq_plan.py -> benches/include/sarq_plan.*)
#   make sim        the main job: the whole modulator on transistors at typical (loop_sine, loop_dc)
#   make test       what CI runs: logic views, logic bench, pytest, signoff run, signoff/pending
# signoff runs 12 benches side by side on the 8 cores: the 9 loop_dc runs come first in the
# specification's row order, and 12 lets the 90-minute loop_sine run start with them.
# =============================================================================================
PYTHON ?= python3

.PHONY: tables sarq-plan sim pytest signoff test

tables:
	$(PYTHON) scripts/gmid_tables.py tt ss_cold ff_hot

sarq-plan:
	$(PYTHON) scripts/sarq_plan.py

sim: logic
	signoff sim signoff/ctdsm.toml loop_dc --corner tt > build/sim_loop_dc.log 2>&1 & \
	signoff sim signoff/ctdsm.toml loop_sine --corner tt > build/sim_loop_sine.log 2>&1; rc=$$?; \
	wait $$!; rc2=$$?; cat build/sim_loop_dc.log build/sim_loop_sine.log; test $$rc -eq 0 -a $$rc2 -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@start=$$(date +%s); \
	signoff run -j 12 signoff/ctdsm.toml > build/signoff_run.log 2>&1; rc=$$?; \
	cat build/signoff_run.log; \
	echo "signoff run took $$(( ($$(date +%s) - start) / 60 )) minutes"; \
	$(PYTHON) scripts/bench_times.py build/signoff/ctdsm || rc=1; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	test $$rc -eq 0

test: logic logic-test pytest signoff
