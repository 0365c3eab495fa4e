# A leaner CDAC switch drive lowered loop_sine to 52.5 dB

Tried (commit dcbba48, withdrawn): the cdac's SAR groups switched through series reference pairs
(PMOS gated by RSB and by SU/SD through one kit buffer, NMOS by RS and SU/SD, each half twice the
width) in place of a nand2b and an and2 a switch pair, and the n-side C_ESW drivers as NANDs of
RSB and B between VREF and VSS in place of a nor2b and a VREF/VSS inverter: 212 MOSFETs to 162
(449 to 399 in loop_dc), for the loop decks' cost a cycle.

Seen (schematic): the blocks' own benches held: cdac_step at tt beta 0.97398 (0.97384 before), ELD
step -13.188 mV (-13.203), BPD 0.447 ns (0.457), and top_settle at ss_cold 0.045 mV (`signoff sim`,
2026-12-20); with the fixed 50 ps bound (`signoff sim`, 2026-12-21) sarq at ss_cold spare 2.79 ns
(3.01 in the CI verification of commit ffb7c50), no wrong code, pd at ff_hot 5.34 uA, power at tt
0.720 mW, loop_dc at ss_cold, -0.5 FS 0.26 % FS; loop_dc at the three corners 0-0.29 % FS in the
CI verification of commit dcbba48. `loop_dc` at tt, three copies of each side by side: 4.37 ms of
wall time a Newton iteration against 4.90 (-11 %). But
loop_sine at tt gave 52.55 dB with the fixed 50 ps step bound (`signoff sim`, 2026-12-21), and
52.70 dB in the CI verification of commit dcbba48 (with a step bound only where a latch
regenerates, doc/failures/loop-step-guard.md), against 63.94 dB for the design before: a flat
in-band floor near -65 dBc a bin, bins 1-16, codes 2-14. These SNDRs are the old unwindowed
estimator's figures.

Cause: not found. The function of every switch is the same in every phase; what changed is the
drive and the parasitics on the bottom plates (the series pair's middle node follows V_L in track
through the SU/SD-gated half, about twice the junction capacitance on each group's plate) and the
gate loads on B3..B0 and SU/SD.

Fix: withdrawn; design/cdac.spice is that of commit ffb7c50 again. The loss is a lead for the
in-band floor of design review T2: a change of the CDAC's track-phase loading and drive moved
the floor by 11 dB, where the blocks' own benches saw nothing.
