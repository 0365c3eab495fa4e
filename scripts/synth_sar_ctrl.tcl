# Synthesis of rtl/sar_ctrl.sv to the kit's standard cells (sg13g2_stdcell, typical Liberty
# 1.20 V 25 C). Called by `make logic` from the repository root as
#   LIB=<liberty> OUTDIR=build/logic yosys -c scripts/synth_sar_ctrl.tcl
# Writes OUTDIR/sar_ctrl_mapped.json (for scripts/yosys_json_to_spice.py), OUTDIR/sar_ctrl_mapped.v
# and OUTDIR/sar_ctrl_stat.txt.
yosys -import
set lib $::env(LIB)
set out $::env(OUTDIR)

# The kit cells as black boxes with pin directions (needed by opt_merge and check).
read_liberty -lib $lib
read_slang rtl/sar_ctrl.sv
synth -top sar_ctrl -flatten
# Flops and latches first (kit flops with asynchronous reset; dfflibmap adds the inverters a
# set-to-one flop needs), then the logic.
dfflibmap -liberty $lib
abc -liberty $lib
# abc repeats the reset gate once per flop: merge identical kit cells.
opt_merge -share_all
opt_clean
# Constant inputs (the first pointer flop's D) come from kit tie cells.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
# The kit cells that the RTL instantiates by name (kept) must come through: the constraints and the
# sarq bench name them.
select -assert-count 8 sar_ctrl/c:latch_* sar_ctrl/c:gate_* sar_ctrl/c:cmp_inv
tee -o $out/sar_ctrl_stat.txt stat -liberty $lib
write_json $out/sar_ctrl_mapped.json
write_verilog -noattr $out/sar_ctrl_mapped.v
