# logic: merging kit cells without their pin directions broke the netlist

Seen: `yosys -c scripts/synth_sar_ctrl.tcl` stopped at `check -assert` with 15 problems (Q0, RSTL,
VALID, CKEN and internal wires used but not driven).

Cause: `opt_merge -share_all` (added to merge the reset gate that abc repeats once per flop) ran
on kit cells that yosys knew only as unknown instances, without pin directions, so it took two
cells with equal inputs and different outputs for copies and dropped one.

Fix: the script reads the Liberty first (`read_liberty -lib`), so every kit cell is a black box
with input and output pins; opt_merge then merges only cells whose inputs are equal and keeps
every output. `check -assert` stays in the script, so a netlist with an undriven net fails the
build.
