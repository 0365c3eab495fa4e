# The whole-loop transient ran at 35-60 s a cycle

Seen: the first loop_dc deck (schematic, tt, d_cosim logic) took 7 min 46 s for the first 0.2 us
and 7 min 5 s for 0.4 us with KLU; a 288-cycle record would have taken about 3 hours.

Cause: ngspice's accounting (`.option acct`, runs of 0.15-0.4 us) showed 90 % of the time in
device evaluation: about 9 us a PSP MOSFET evaluation (a 200-device test: 9.2 us, against 1.4 us
for an rppd), 773 MOSFETs in the netlist, 4.8 Newton iterations a time point and about 700 time
points a cycle. XSPICE devices (the d_cosim bridges) make ngspice lower trtol from 7 to 1; raising
it again (`set xtrtol=7`) stops the run with a time reversal in the Icarus shim.

Fix, in the circuit:
- cdac: monotonic switching (each SAR step moves one side's group from VREF to VSS) and single
  reference levels for C_ESW (to VREF) and the fixed part of C_S (to VSS), so that no capacitor is
  split in halves: 330 MOSFETs to about 170, with the same differential steps (cdac_step: beta
  0.974, the ELD step -13.2 mV at code 8, BPD 0.45 ns at tt).
- rdac: one switch pair a group, 2^i unit switches wide (the same series resistance for every unit),
  driven straight by the latched bit or its complement, kit latches without reset in place of
  flip-flops (in PD the gated clock holds them open and sar_ctrl's Q = 8 passes), and two rail
  switches that open in PD in place of sixteen gating NAND and NOR cells: 264 MOSFETs to 102.
- the kit buffers between the logic and the analog blocks went where the blocks' own kit cells
  already meet the logic (RSTL and VALID keep theirs).
And in the decks of the long transients: KLU, abstol 100 pA, vntol 10 uV, and in the two loop decks
chgtol 0.1 fC (in the benches with the logic on transistors, power, pd and sarq, chgtol 0.1 fC
stopped the run at the first clock edge, 0.1 us, with 'timestep too small' at the supply node, so
they keep ngspice's 0.01 fC; in the loop decks 0.01 fC made a run about twice as long).

With reltol 2e-3 as well the time points fell to about 250 a cycle (7 min 48 s for 1.6 us, 60
cycles with power-down and wake-up, at tt; the loop tracked a 0.25 FS DC input with codes 9 and 10
from cycle 21), but a 0.5 FS run stopped at 1.40457 us with 'timestep too small', at the fourth
comparator decision of cycle 53, and did so again at the same instant with SPARSE in place of KLU,
with rshunt 1e12 and with gmin 1e-10 (with method=trap it stopped earlier, at 1.205 us). With reltol back at 1e-3 (abstol, vntol and chgtol relaxed) the
same run passed that point: 9 min 4 s for 1.45 us, about 9.7 s a cycle. With every tolerance at
ngspice's default it passed too, at about 21 s a cycle.

Still open: a 288-cycle run takes about 47 minutes and the 560-cycle sine record about 90, not the
6 minutes planned; CI runs them in parallel. A shorter sine record was tried first on a throwaway
discrete-time sketch of the loop (not committed; the project's model is not built yet): a 256-point record scattered from 48 to 72 dB over four start points, against
67.8-70.8 dB for 512 points and 70.7 dB for 8192), so the record stays at 512.

## 2026-12-20: with the 50 ps step bound, the new RDAC and the bootstrapped top-plate switch

Measured with `rusage` in the decks (ngspice's transient analysis time, which is wall time; every
run side by side with 8-11 others on the 8 cores, schematic, `loop_dc` at tt, 0.25 FS, to 2.0 us =
80 cycles of simulated time including the 100 ns of power-down):

| settings | time points a cycle | Newton iterations a point | iterations a cycle | analysis time | codes against reltol 1e-3 |
|---|---|---|---|---|---|
| reltol 1e-3, 50 ps bound (the decks) | 650 | 2.94 | 1911 | 1319 s | - |
| reltol 2e-3, xtrtol 2, 50 ps bound | 548 | 2.75 | 1506 | 1075 s | cycles 21-75: all 55 equal |
| reltol 2e-3, xtrtol 2, 100 ps bound | - | - | - | stopped at 0.802 us, 'timestep too small' | - |
| reltol 1e-3, chgtol 1e-12, 100 ps bound (0 FS) | 300 | 6.7 | 2000 | stopped at 1.501 us | - |
| reltol 1e-3, abstol 1e-9, vntol 1e-4, chgtol 1e-12, 100 ps bound (0 FS) | - | - | - | stopped at 0.526 us | - |

A 100 ps bound stops (the divergence into the latch's regeneration, doc/failures/loop-timestep.md)
and saves no iterations: with fewer points, each needs more Newton iterations. The bound costs
little; the cost a cycle is set by the iterations (1500-1900 a cycle) and by the device count.
A cycle costs 10-17 s of wall time with 8-11 runs side by side, against 4.1-4.3 s of one core
measured before (the shared tool notes): runs side by side slow each other by about two.

In the CI verification of 2026-12-20 (`.ci/run` on a clean clone of commit 88a7d08, `signoff run -j
8`, reltol 2e-3 with xtrtol 2 in the loop decks): every long run finished; a loop_dc run took 26-29
minutes (about 1530 iterations and 5.4-5.9 s of wall time a cycle, 8 runs side by side), loop_sine
54 minutes from its start at minute 27, and the whole of CI 81 minutes, against the 60 asked for.
loop_sine's SNDR with these settings, 62.3 dB, lies 1.4 dB from the 63.7 dB of reltol 1e-3.
These and the loop_sine SNDRs below are the old unwindowed estimator's figures.

## 2026-12-20, later: the order of the runs, the RDAC's groups, pd

- The order of the runs: in the CI verification of commit 88a7d08 signoff started the benches in
  the order of the specification's rows (dc_tracking, sndr_transistors_tt, power_tt, pd_current,
  sar_spare, ...), not in the order of signoff/ctdsm.toml's bench list: eight loop_dc runs at once,
  the ninth, loop_sine, power, pd and sarq as they ended. So a loop_dc run and loop_sine in a row
  (27 + 54 minutes) set CI's length, and reordering the bench list does not move it.
- The RDAC's 2^i units of a group as one rppd instance of multiplicity 2^i (design/rdac.spice):
  loop_sine at tt gave the same code in all 560 cycles, 4034 s against 4196-4199 s of analysis time
  for three other copies run side by side (4 % less), with the same Newton iterations.
- pd: power-down at 0.8 us and the mean over 1.2-2.2 us in place of 1.0 us and 2.0-3.2 us (the
  current is within 0.25 % of its final value 0.2 us after the entry at ff_hot): 2.2 us of simulated
  time in place of 3.2; 5.45 uA both ways.
- Tolerance: loop_sine's whole record at reltol 1e-4 (commit 4af655a) gave the same codes as the
  deck's settings in cycles 1-154 and 62.24 dB against 62.33 dB, with 2.34 times the Newton
  iterations (2.01 million against 0.86 million).
- The CI verification of commit ffb7c50 (the changes above and doc/failures/cdac-track-kick.md):
  82 minutes; loop_dc runs 25-27 minutes (5.2-5.5 s a cycle), loop_sine 57 from minute 26, power
  55, pd 27, every long run finished.

## 2026-12-20, night: two attempts withdrawn; power over 32 cycles

- A leaner CDAC switch drive (212 to 162 MOSFETs): 11 % less wall time a Newton iteration, but
  loop_sine at tt fell to 52.55 dB (doc/failures/cdac-series-switches.md): withdrawn.
- A step bound only where a latch regenerates: points a loop cycle about 550 to 330, Newton
  iterations only about 1530 to 1480 (doc/failures/loop-step-guard.md): withdrawn.
- power: the mean over cycles 49-80 in place of 49-112 (0.72 mW over 49-112 in the CI verification
  of commit ffb7c50, against 4.5 mW asked): 80 cycles in place of 112; 0.720 mW over 49-80 with the
  leaner CDAC (`signoff sim` at tt, 2026-12-21).
- The machine of this record is slower than the one of the CI verification of commit ffb7c50: the
  deck of commit e5ea255 (`loop_dc` at tt) took 4.9 ms of wall time a Newton iteration with 6-8
  runs side by side, against about 3.5 ms there. The CI verification of commit dcbba48 (both
  attempts) took 102 minutes of `signoff run` on it: loop_dc 33-38 minutes (6.8-7.8 s a cycle),
  loop_sine 69, power 49, sarq 44, pd 20, power_up 19, overload 18. The Newton iterations a cycle
  are the figure that compares across machines.

Recorded comparisons against reltol 1e-4 (schematic, tt, 2026-12-20; moved here from the comment of
benches/loop_sine.sp): loop_sine's whole record (commit 4af655a) gave the same code in every cycle
1-154 (134 of them from the release, cycle 21) and 62.33 dB against 62.24 dB at reltol 1e-4; reltol
5e-4 and 1e-3 gave 63.69 dB, their codes the same as these settings' through cycle 412 (SNDRs of
the old unwindowed estimator). loop_dc at 0.25 FS (76 cycles): these settings and reltol 1e-3 gave
the same codes in every cycle (21-75); both parted from reltol 1e-4 at cycle 31 (10 cycles after
the release), one code of 43 in the mean of cycles 33-75 (0.16 % FS). These settings take 18 %
fewer Newton iterations than reltol 1e-3 and 57 % fewer than reltol 1e-4.
