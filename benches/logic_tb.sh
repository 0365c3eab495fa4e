#!/usr/bin/env bash
# logic_tb: the self-checking Icarus bench of sar_ctrl (tests/logic/tb_sar_ctrl.sv), run on the RTL
# and on the synthesised netlist of kit cells, both with the kit's Verilog models at zero delay
# (the RTL instantiates some kit cells by name). Prints the sum of both runs as `failures = N`
# (checks that failed) and `x_outputs = N` (outputs unknown after reset). A build or run that
# fails, or a log without both figures, exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}/logic_tb"
mkdir -p "$out"
sc="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
make -s build/logic/sar_ctrl_cells.spice >/dev/null
iverilog -g2012 -gno-specify -o "$out/rtl.vvp" tests/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv \
  -l "$sc/sg13g2_stdcell.v" -l "$sc/sg13g2_udp.v"
iverilog -g2012 -gno-specify -o "$out/gates.vvp" tests/logic/tb_sar_ctrl.sv build/logic/sar_ctrl_mapped.v \
  "$sc/sg13g2_stdcell.v" "$sc/sg13g2_udp.v" 2> "$out/gates.iverilog.log"
total_f=0; total_x=0
for view in rtl gates; do
  vvp -n "$out/$view.vvp" > "$out/$view.log" 2>&1 || true
  f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$view.log" | tail -n 1)
  x=$(sed -n 's/^x_outputs = \([0-9][0-9]*\)$/\1/p' "$out/$view.log" | tail -n 1)
  if [ -z "$f" ] || [ -z "$x" ]; then
    echo "logic_tb: the $view run printed no figures; see $out/$view.log" >&2
    exit 1
  fi
  total_f=$((total_f + f)); total_x=$((total_x + x))
done
echo "failures = $total_f"
echo "x_outputs = $total_x"
