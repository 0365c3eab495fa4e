# The C_S bottom plates entered track at levels that depended on the code

Seen (schematic, loop at tt, 2026-12-20): a copy of `loop_dc` at 0.25 FS run to 0.9 us with the
cdac's bottom plates saved (working tree of commit 4af655a). At each CLK fall, sar_ctrl's reset of
SU/SD (its `sar_rst`, CLK low) and the cdac's RS (not (TRK or T1), two kit cells behind TRK) fall
together: SD2 falls 0.30-0.40 ns after CLK, RS 0.45-0.55 ns. In between, the p-side group that the
first decision had moved to VSS (SD2 high) sees its PMOS reference switch turn on (nand2b of SD2 and
RS) and climbs toward VREF: BP2 reached 0.55 V at 0.5 ns and 0.66-0.69 V when the transmission gate
closed at 0.6 ns, while the n-side group BN2 sat at VREF (1.00 V). Then every C_S bottom plate went to
V_L (about 0.5 V) through the transmission gates.

Cause: the charge that the bottom plates take from the loop filter's output at the start of track
depends on the levels that they leave from. Those levels carried decisions 1-3 of the conversion (a
group that moved stays at VSS, the others at VREF) but not the fourth (it moves nothing), and the
race above left the moved groups somewhere between VSS and VREF. The differential part of that
charge, up to tens of fC at Y, passes into the virtual ground X through C2 while the OTA pulls Y
back: in the record above X moved by about 3 mV differential for about 1 ns (20-25 mV in common
mode). Through R_IN and the RDAC, an estimate from those figures, that leaves of the order of 1 fC a
cycle in the first integrator, as a function of the code that is not linear in it (the fourth
decision's parity, the race): an error at the loop's input, unshaped, like the RDAC's in
doc/failures/rdac-inband-floor.md.

Fix (rtl/sar_ctrl.sv): `clr = sar_rst | (done & ~RDY)` resets every SU/SD once the code is stored
and the comparator has reset after the fourth decision. From then until CLK falls (at least 1 ns,
sar_spare) every SAR group returns to VREF, so at the start of track every bottom plate leaves from
a level that does not depend on the code (the SAR groups from VREF, the fixed part from VSS) and
nothing moves when CLK falls. The top plate returns to its level before the SAR moves as well, so
its charge into VINP at the start of track no longer carries the residue. The logic bench
(tests/logic/tb_sar_ctrl.sv) checks that every SU/SD is 0 before CLK falls after a conversion of
four decisions; the sar_ctrl of the commit before fails that check.

Shown (the same `loop_dc` copy with the change, 2026-12-20): every SAR group at VREF from at least
3 ns before CLK falls; at the start of track BP2 and BN2 leave VREF together (0.90 and 0.89 V at 0.6
ns, 0.64 and 0.63 V at 0.8 ns).
