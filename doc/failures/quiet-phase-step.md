# pd and power_up paid the latch's 50 ps step bound through their quiet phases

Seen: `pd` (1.4 us of its 2.2 us in power-down) and `power_up` (a 10 us supply ramp with PD high)
ran under the fixed 50 ps maximum step of every long deck (doc/failures/loop-timestep.md), though
no comparator can decide while PD is high: the clock gate holds the internal clock low. In the CI
verification of commit ffb7c50 they took 27 and 38 minutes, and `power_up` started last, so it set
the tail of CI.

Cause: the bound was a fixed tran argument, so it held through phases that have no latch to guard.

Fix: `benches/include/step_window.spice`, a bound that holds between two instants. Three sources,
10 V plus 0.5 V sin(2 pi fsg t + k 2 pi / 3) on 1 pF each, hold ngspice's truncation-error step
near a fixed fraction of 1/fsg while a window is open, and sit at a constant 10 V outside it;
nothing connects them to the circuit. `pd` opens it from the start until 40 ns after PD rises,
`power_up` from 25 ns before PD falls to the end; the fixed bound is gone from both decks. Every
deck in which a comparator decides through the whole record keeps the fixed bound.

Shown (schematic, design of commit 65afd58, `signoff sim`, 2026-12-21, eight runs side by side on
one machine, each against the same deck with the fixed bound):

| bench, corner | fixed 50 ps | window | figures, fixed / window |
|---|---|---|---|
| pd, ff_hot | 1602 s transient, 127,182 iterations, 49,795 points | 944 s, 82,704 iterations, 27,776 points | i_ua 5.4525 / 5.4267 uA (-0.47 %) |
| power_up, tt | 33.7 minutes, 240,114 points | 14.3 minutes, 87,522 points | fs_run_1_80 0 / 0, err_49_80_pct 0 / 0, release_cycle 21 / 21, valid_cycle 37 / 37, vdd_release_v 1.0816 / 1.0816; all 100 codes equal |

The bound where it matters (copies of the same run folders cut short, the time vector written,
2026-12-21): `pd` at ff_hot to 1.2 us: largest step 47.7 ps (median 44.1 ps) over 0.1-0.8 us while
the loop runs, at most 50 ps through PD's entry until 39.4 ns after it, up to 61.7 ps in the
window's closing edge at 839.4-840 ns, then up to the tran step of 500 ps; `power_up` at tt to 40
cycles after the release: 500 ps steps through the ramp, one 500 ps step as the window opens 25 ns
before the release, then at most 47.3 ps (median 43.5 ps) in every cycle after it.

The window's frequency fsg sets the step through the deck's reltol and trtol: 6.5 GHz in `pd`
(reltol 1e-3), 5.2 GHz in `power_up` (reltol 2e-3, xtrtol 2).

This is not the guard of doc/failures/loop-step-guard.md, which opened a window inside every SAR
half-cycle of a running loop and saved 3 % of the iterations: here the window spans the whole phase
in which a comparator can decide, and the saving comes from the phases in which none can.
