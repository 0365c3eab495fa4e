# logic: a reset asserted from time 0 did not reach the flops in simulation

Seen: the Icarus bench (`make logic-test`) found SU2..SD0 unknown in power-down, and Q, RSTL and
VALID unknown until the first PD edge, with the bench holding PD high from time 0.

Cause: the flops of `rtl/sar_ctrl.sv` reset on `posedge` of their reset, as synthesis needs. A
variable initialised to 1 (the bench's PD) gives no edge, and the SAR reset `~CLK | PD` was a
continuous assignment that was already 1 (CLK low) before the flops waited on it, so no reset
edge ever came while PD stayed high. In the loop decks the same happens if ngspice's d_cosim hands
PD = 1 to the Verilog at time 0.

Fix: the internal resets (`pd_rst`, `sar_rst`, and RSTL for the code register) are written as
`always_comb`, which runs once at time 0 after the flops wait, so they see an edge from unknown
to 1. The bench starts PD unknown and raises it at time 0. The netlist is unchanged (the same
gates). Checked: `make logic-test` prints `failures = 0` and `x_outputs = 0` on the RTL and on the
synthesised netlist, and the d_cosim view shows RSTL = 1, Q3 = 1 and VALID = 0 at 20 ns with PD
high from time 0.
