# logic: plain clocks made a stock flow break the SAR register

Seen: OpenSTA 3.1.0 on the yosys netlist of commit 56ec2c3 with the obvious constraints (clocks
on CLK and RDY, propagated, CMP an input against RDY, the kit's fast and slow Liberty, no clock
tree, no wires; run on 2026-12-21) reported hold violations from CMP to the bit and code flops of
0.05-0.14 ns at the fast corner and 0.13-0.33 ns at the slow one, clock-gating slacks of -11.3 to
-12.4 ns at the pointer latches' gate, and left CMPCK and TRK untimed.

Cause: the hold "violations" are the same-edge setup that the sarq bench measures as
`cmp_setup_ps`. The comparator decides, then raises RDY, and the gated RDY clock takes CMP a gate
later, so CMP must arrive before the edge that stores it. With single-cycle defaults the setup
check falls on the next decision and the real requirement reads as a hold check. A flow that
repairs it delays CMP past the gated clock: every flop then stores the comparator's reset level,
every code reads 0, and a hold-slack row still passes. The pointer latches had been mapped to kit
latches whose gate was nand(RDY, CLK and not PD), which STA timed as CLK latches. The SAR reset
and `clr` are resets made from clocks, and CMPCK and TRK are clocks used as data.

Fix: the pointer latches, the four RDY gates and the CMP inverter are kit cells instantiated by
name in the RTL and kept by synthesis. The latches (sg13g2_dllr_1) are gated by RDY alone and
take the SAR reset at their reset pin, so no CLK arc reaches a latch gate. `rtl/sar_ctrl.sdc`
times CMP against the same RDY edge (multicycle 0 for setup, -1 for hold), gives RDY the period of
its shortest decision loop (at the fast corner the fast loop, at the slow corner the slow one,
from sarq runs at each Liberty view's supply and temperature), bounds the CLK to RDY crossings
(the resets released by CLK) without a hold check, and bounds CMPCK and TRK as outputs.

Checked: with the comparator of that time (RDY from nand2_1), `make logic-sta` found no negative
slack at the slow or the fast Liberty and no unconstrained endpoint (OpenSTA 3.1.0, 2026-12-21;
doc/logic_timing.md). With RDY from the comparator's xor2_1 (doc/failures/comparator-ready-early.md)
the slow corner missed the 1 ns bound on CMPCK by 0.048 ns; with a buf_2 after the xor2_1 every
slack is 0 or more again (0.034 ns slow, 0.040 ns fast, doc/logic_timing.md). sarq at ss_cold on the
new netlist reads spare_ns 3.175, code_errors 0, incomplete 0 and cmp_setup_ps 329.3 (schematic,
2026-12-21); doc/results.md has 2.837 ns of spare for the netlist before (CI of commit 1a432cc).
