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

Result: `loop_sine` at tt with the change (schematic, commit ffb7c50, the deck's settings, run
outside CI with `signoff sim`): **63.94 dB** against 62.33 dB before it; H2 -75.9 dBc (from -73.0),
H3 -75.4, H5 -71.8; the in-band floor between the harmonics stays near -76 dBc a bin (64.3 dB
without the harmonics). The row `sndr_transistors_tt` (64 dB) is still missed, by 0.06 dB. The gain
is within the spread of this record: runs a few codes apart move it by up to 1.4 dB (62.33 and
63.69 dB at reltol 2e-3 and 1e-3, 33 of 512 codes apart), and a copy of the circuit before the change
with an ideal buffer between Y and the quantizer, which keeps the bottom plates' charge away from
the filter altogether, gave 62.12 dB (below). So the change removes a race and a code-dependent
charge, and is kept for that; it is not shown to be what limits the SNDR. Every SNDR in this note,
those of the table below too, is the old unwindowed estimator's figure.

Other diagnostic copies of `loop_sine` on the circuit before the change (tt, the deck's settings
unless named; one block or setting changed each; 2026-12-20), for the floor that remains:

| copy | SNDR (dB) | floor between harmonics (dBc a bin) |
|---|---|---|
| as committed (4af655a) | 62.33 | -75 |
| reltol 1e-4 (no xtrtol) | 62.24 | -74 |
| reltol 5e-4 | 63.69 | -77 |
| the RDAC's units as one rppd instance a group | 62.33 (the same codes) | -75 |
| an ideal unity buffer from the filter's output Y to the quantizer's V_L | 62.12 | -74 |
| VDD and VREF ideal at the pins (no package network, no decoupling) | 49.33 | -61 |
| VINP and VINN from 1 mOhm in place of 50 Ohm | 53.12 | -65 |
| an ideal RDAC (XSPICE latch, identical 30 ps edges, behavioural unit currents) | 52.49 | -64 |

The floor is not the tolerance (reltol 1e-4 gives it too), and not the quantizer's load on the
filter (the ideal buffer leaves it). The three copies that made a part ideal raised it by 10-14 dB;
that is not understood: each of them switches sharper edges or stiffer sources into the circuit, so
they are not read as showing that the package network or the 50 Ohm sources help. The floor's source
is not localized.
