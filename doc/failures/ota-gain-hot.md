# OTA: low gain at the hot corners, and a gain that collapsed at the V_L peak

**Seen:** design-review F2. `ota_loop` (schematic, 2026-12-20, working tree, commit 26bc546's
`ota` and `bias`) printed `a0_db` 48.5 dB tt, 50.2 dB ss_cold, 43.9 dB ff_hot, and 44.4-44.9 dB at
the hot crossings of `benches/crossed/crossed.toml` (ff and sf at 1.08 V, ff at 1.32 V with rppd
and cap_cmim wcs, all 125 C). Its new figure `gain_vlpk_pct` (the incremental differential gain at
+-150 mV differential output, in % of the gain at zero output, the worse sign) was 96.6 % tt,
98.2 % ss_cold, 78.4 % ff_hot and 75.3-82.4 % at the hot crossings. At 125 C the saturation margin
also fell under the project's 50 mV: 47.2 mV (ff, 1.08 V), 46.2 mV (ff, 1.32 V, res/cap wcs), both at
the error amplifier's diode XMD1, and 47.4 mV at sf, 1.08 V, 125 C, rppd bcs, at the feedforward
tail XMTF (ota_loop at a scratch corner of build/, the review's own crossing).

**Cause:** headroom at 125 C, where the thresholds are low. The feedforward pair has its drains at
the output common mode (0.5 V) and its gates at the virtual ground (0.36 V), so its Vds is
Vsg - 0.14 V; with its bulk on its source its Vsg at 125 C left it 60-80 mV from the edge of
saturation at zero output (its gds 35-41 uS at 125 C against 17 uS at tt), and the output that
rises at the V_L peak takes the rest of that margin. Its tail, a copy of
the bias unit at gm/ID 12, took the rest of the 0.58 V between VDD (1.08 V) and the outputs.
The NMOS loads (L = 1 um, gm/gds 21-26, doc/failures/ota-wakeup-cm.md) cap the stage-1 gain.

**What was tried** (ota_loop at tt, ss_cold, ff_hot, the six crossings and the review's crossing,
schematic, 2026-12-20, working tree, scratch copies of `ota` and `bias` in build/; each step on the
one before unless said):

| change | A0 ff_hot | A0 ff, 1.08 V, 125 C | gain at +-150 mV, ff, 1.08 V, 125 C | least sat. margin (where) | loop UGF ss_cold |
|---|---|---|---|---|---|
| first cut | 43.9 dB | 44.4 dB | 76 % | 46.2 mV (ff, 1.32 V, wcs: XMD1) | 98 MHz |
| feedforward pair 2x wider, L 1 um | 43.7 | 44.1 | 61 % | 37.5 mV (ff, 1.32 V, wcs) | 76 |
| instead: feedforward pair's bulk on VDD | 45.6 | 45.7 | 89 % | 5.5 mV (sf, 1.08 V, 125 C, rppd bcs) | 97 |
| + bias unit w=20u (bias XMP1/2 and every OTA tail) | 45.6 | 45.7 | 89 % | 34.4 mV (same) | 98 |
| bias unit w=30u, pair 2x wider | 45.3 | 45.2 | 81 % | 45.8 mV (ff, 1.32 V, wcs; XMD1 46.0 mV at ff, 1.08 V) | 100 |
| + diode 4.7u, sinks 20u (instead of 6.6u, 28u) | 45.4 | 45.2 | 78 % | 64.4 mV | 100 |
| diode 3.3u, sinks 14u | 45.4 | 45.1 | 73 % | 27.5 mV (review's crossing); 41.4 mV at sf, 1.08 V, 125 C (XME2 in triode, output CM 26 mV high) | 101 |
| bulk on VDD, unit 30u, pair as first cut (84u/0.7u), diode 4.7u, sinks 20u | 45.8 | 45.8 | 87 % | 49.6 mV (review's crossing) | 94 |
| + loads and common source L = 2 um | 47.4 | 47.2 | 86 % | 49.5 mV | 90 |
| + input pair w=200u | 48.8 | 48.7 | 87 % | 49.6 mV | 75 |
| + feedforward pair 120u/1u | 49.5 | 49.4 | 85 % | 53.4 mV | 64 |
| + input pair w=280u | 50.2 | 50.1 | 85 % | 53.4 mV | 60 |
| the same with loads at L = 1.5 um | 49.5 | 49.5 | 86 % | 53.4 mV | 61 |
| **the same with loads at L = 1 um (taken)** | **48.3** | **48.5** | **86 %** | **53.4 mV** | **62** |

Longer stage-1 loads bought 1.2-1.9 dB but brought back the wake-up fault of
doc/failures/ota-wakeup-cm.md: in a transient of the ota_loop set-up with PD falling (a scratch deck
in build/, not a project bench), the output common mode came within 10 mV of its final value
448 / 507 / 435 / 530 ns after PD at tt / ss_cold / ff_hot / ff, 1.08 V, 125 C with L = 2 um, and
381 / 431 / - / 457 ns with L = 1.5 um, against 278 / 303 / 271 / 326 ns in the first cut and the
500 ns for which RSTL holds the filter. The sized design takes 307 / 339 / 304 / 374 ns (and
382 ns at sf, 1.08 V, 125 C; 281 ns at fs, 1.08 V, -40 C).

**Fix (taken):** the bias unit (bias XMP1, XMP2; OTA XMT1, XMTF, XMTE) w=10u -> w=30u, same L and
multiples, so every tail runs at gm/ID 17 instead of 12; the feedforward pair's bulk on VDD (its
Vsg rises by some 50 mV, which the tails give back) and its size 84u/0.7u -> 120u/1u (gm/gds 95);
the input pair w=100u -> 280u (gm/ID 22); the error amplifier's diodes w=6.6u -> 4.7u with the
output sinks w=28u -> 20u (mirror kept near 1:4.2). The OTA keeps its 20 transistors.

**Gave** (`ota_loop`, schematic, 2026-12-20, working tree; before -> after):

| corner | a0_db | gain_vlpk_pct | sat_margin_mv | pm_deg | cm_pm_deg | gbw_mhz | p_mw |
|---|---|---|---|---|---|---|---|
| tt | 48.5 -> 52.2 | 96.6 -> 97.8 | 159 -> 176 | 103.2 -> 87.0 | 84.9 -> 84.3 | 119 -> 76 | 0.47 -> 0.45 |
| ss_cold | 50.2 -> 53.7 | 98.2 -> 98.5 | 86 -> 85 | 107.6 -> 92.9 | 85.1 -> 84.8 | 98 -> 62 | 0.25 -> 0.24 |
| ff_hot | 43.9 -> 48.3 | 78.4 -> 91.5 | 56 -> 77 | 101.9 -> 84.8 | 82.9 -> 82.4 | 137 -> 89 | 0.89 -> 0.88 |

The crossings: doc/crossed_corners.md. `bias_start` (schematic, same date): start-up within 5 % in
102 / 142 / 124 ns at tt / ss_cold / ff_hot (61 / 85 / 77 ns before: three times the gate load on
VBP), final current 32.1 / 19.4 / 54.9 uA, start-up device 0.0003 / 0.000001 / 0.038 %.

**Still open:** A0 is 48.3 dB at ff_hot, 48.3-49.1 dB at the hot crossings of
benches/crossed/crossed.toml and 47.8 dB at the review's crossing, under the 50 dB of
the plan (the proposed row `ota_a0`); the loop's unity-gain frequency at ss_cold, 62 MHz, sits just
above the plan's 60 MHz. The last 2 dB need stage-1 loads of high gm/gds without their gate charge
on the CM node at power-up: a buffered CM sense for stage 1, or gain-boosted loads, both of which add
devices. With this OTA, `loop_dc` at tt, +0.5 FS (schematic, 2026-12-20, working tree) met its rows:
err_pct 0.26 % FS, fs_run 0, wake_err_pct 0.26 % FS, wake_fs_run 1, release_cycle 21, vl_peak_mv
60.3; no other loop run yet. `pd` at ff_hot with it: 5.45 uA, the row (10 uA) still met.
