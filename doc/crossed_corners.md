# Crossed corners: each block's short bench beyond the three locked corners

The locked corners (tt; ss_cold = ss, 1.08 V, -40 C, res/cap/hbt wcs; ff_hot = ff, 1.32 V, 125 C,
res/cap/hbt bcs; `signoff/ctdsm.limits.toml`) put slow devices with the long RC and cold, and fast
devices with the short RC and hot. These six crossings part what those corners keep together:

| crossing | process | VDD | temp | res, cap, hbt |
|---|---|---|---|---|
| ff_lv_hot | ff | 1.08 V | 125 C | typical |
| ss_hv_cold | ss | 1.32 V | -40 C | typical |
| ss_rcbcs_cold | ss | 1.08 V | -40 C | bcs, bcs, bcs |
| ff_rcwcs_hot | ff | 1.32 V | 125 C | wcs, wcs, typical |
| sf_lv_hot | sf | 1.08 V | 125 C | typical |
| fs_lv_cold | fs | 1.08 V | -40 C | typical |

All with VREF = 1.0 V. They stand in a configuration of their own, `benches/crossed/crossed.toml`
(kind models, kit ihp-sg13g2, the cells, schematic key, benches and [spice] options of
`signoff/ctdsm.toml`; `signoff validate` reads it clean), outside `signoff/`, so CI does not run
them. `make crossed` runs ota_loop, bias_start, comp_speed, cdac_step and rdac_unit (the nominal
sample, `--samples 0`) at the six crossings and then pd at the two crossings that are fast and
125 C, as the pd_current row is (ff_lv_hot, ff_rcwcs_hot), two runs at a time, and prints each
run's figures (runs in build/wa_crossed/).

## Runs

Every figure below is from the schematic (no block has a layout), ngspice 45 through `signoff sim`,
on 2026-12-20, from the working tree in one of two states:

- **A** (make crossed at 10:14 UTC, without pd): `ota` and `bias` as in commit 26bc546 (the first
  cut); `cdac` as committed (top-plate switch an NMOS with its gate at VDD); `rdac` the working
  tree's redesign in progress (uncommitted; rdac_unit's subcircuit as it stood then).
- **B** (make crossed started at 10:33 UTC; the pd runs 10:36-11:20): `ota` and `bias` mended for
  the misses below (doc/failures/ota-gain-hot.md); `cdac` the working tree's bootstrapped top-plate
  switch (uncommitted, doc/failures/cdac-top-switch.md); `rdac` the working tree's redesign as it
  stood when each run started (the pd runs took it with the power-down switch XMPD at w=960u).

comp_speed and rdac_unit gave the same figures in A and B (their blocks did not change) and are
listed once. The rows against which each run is set: the locked rows ota_pm, ota_cm_pm,
bias_startup_time, bias_started and pd_current, the project's rows ota_sat_margin and
bias_startup_off, the two rows proposed below (ota_a0, ota_gain_at_vl_peak), and, where no row
exists, the plan's figure (architecture.md): the comparator's decision within 1 ns at 1 mV (the
bench's input), beta 0.98 and the ELD step -13.2 mV of the CDAC, and the RDAC unit's delay of about
0.17 Ts (4.25 ns), inside the 0.67 Ts of excess delay that the loop is designed for. pd_current is a
row at ff_hot; here it is set against the hot crossings.

| bench | crossing | run | figures | rows |
|---|---|---|---|---|
| ota_loop | ff_lv_hot | A | pm_deg 104.3, cm_pm_deg 85.3, sat_margin_mv 47.2, a0_db 44.42, gain_vlpk_pct 76.2, gbw_mhz 119, p_mw 0.58 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: **missed**; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: **missed** |
| ota_loop | ss_hv_cold | A | pm_deg 103.1, cm_pm_deg 84.1, sat_margin_mv 246.4, a0_db 49.97, gain_vlpk_pct 98.2, gbw_mhz 120, p_mw 0.40 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | ss_rcbcs_cold | A | pm_deg 106.6, cm_pm_deg 79.7, sat_margin_mv 64.3, a0_db 49.85, gain_vlpk_pct 98.2, gbw_mhz 110, p_mw 0.31 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | ff_rcwcs_hot | A | pm_deg 102.7, cm_pm_deg 88.3, sat_margin_mv 46.2, a0_db 44.44, gain_vlpk_pct 75.3, gbw_mhz 121, p_mw 0.70 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: **missed**; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: **missed** |
| ota_loop | sf_lv_hot | A | pm_deg 105.5, cm_pm_deg 86.1, sat_margin_mv 68.3, a0_db 44.86, gain_vlpk_pct 82.4, gbw_mhz 115, p_mw 0.56 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: **missed** |
| ota_loop | fs_lv_cold | A | pm_deg 104.8, cm_pm_deg 81.8, sat_margin_mv 93.7, a0_db 50.16, gain_vlpk_pct 98.0, gbw_mhz 109, p_mw 0.29 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: met; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | ff_lv_hot | B | pm_deg 88.5, cm_pm_deg 84.8, sat_margin_mv 67.2, a0_db 48.47, gain_vlpk_pct 86.1, gbw_mhz 76, p_mw 0.57 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | ss_hv_cold | B | pm_deg 86.8, cm_pm_deg 83.3, sat_margin_mv 262.6, a0_db 53.68, gain_vlpk_pct 98.7, gbw_mhz 77, p_mw 0.39 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: met; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | ss_rcbcs_cold | B | pm_deg 89.6, cm_pm_deg 79.7, sat_margin_mv 69.1, a0_db 53.40, gain_vlpk_pct 98.5, gbw_mhz 73, p_mw 0.30 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: met; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | ff_rcwcs_hot | B | pm_deg 87.4, cm_pm_deg 87.2, sat_margin_mv 65.9, a0_db 49.10, gain_vlpk_pct 91.7, gbw_mhz 76, p_mw 0.69 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | sf_lv_hot | B | pm_deg 90.2, cm_pm_deg 85.8, sat_margin_mv 69.0, a0_db 48.34, gain_vlpk_pct 89.6, gbw_mhz 74, p_mw 0.55 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: **missed**; ota_gain_at_vl_peak (proposed) >= 85: met |
| ota_loop | fs_lv_cold | B | pm_deg 88.4, cm_pm_deg 81.6, sat_margin_mv 93.2, a0_db 53.69, gain_vlpk_pct 98.4, gbw_mhz 71, p_mw 0.28 | ota_pm >= 55: met; ota_cm_pm >= 45: met; ota_sat_margin >= 50: met; ota_a0 (proposed) >= 50: met; ota_gain_at_vl_peak (proposed) >= 85: met |
| bias_start | ff_lv_hot | A | t_us 0.100, i_ua 44.7, i_start_pct 0.04 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ss_hv_cold | A | t_us 0.066, i_ua 26.1, i_start_pct 9e-07 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ss_rcbcs_cold | A | t_us 0.074, i_ua 25.6, i_start_pct 4.1e-07 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ff_rcwcs_hot | A | t_us 0.075, i_ua 43.4, i_start_pct 0.051 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | sf_lv_hot | A | t_us 0.100, i_ua 43.3, i_start_pct 0.0042 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | fs_lv_cold | A | t_us 0.073, i_ua 23.8, i_start_pct 2.8e-05 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ff_lv_hot | B | t_us 0.166, i_ua 44.0, i_start_pct 0.04 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ss_hv_cold | B | t_us 0.111, i_ua 25.3, i_start_pct 9.7e-07 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ss_rcbcs_cold | B | t_us 0.123, i_ua 24.6, i_start_pct 4.3e-07 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | ff_rcwcs_hot | B | t_us 0.118, i_ua 42.9, i_start_pct 0.052 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | sf_lv_hot | B | t_us 0.171, i_ua 42.7, i_start_pct 0.0042 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| bias_start | fs_lv_cold | B | t_us 0.120, i_ua 22.8, i_start_pct 2.9e-05 | bias_startup_time <= 1: met; bias_started >= 1: met; bias_startup_off <= 1: met |
| comp_speed | ff_lv_hot | B | t_dec_ns 0.408, t_rst_ns 0.223, p_uw 143 | plan: decision at 1 mV <= 1: met |
| comp_speed | ss_hv_cold | B | t_dec_ns 0.369, t_rst_ns 0.207, p_uw 177 | plan: decision at 1 mV <= 1: met |
| comp_speed | ss_rcbcs_cold | B | t_dec_ns 0.610, t_rst_ns 0.322, p_uw 110 | plan: decision at 1 mV <= 1: met |
| comp_speed | ff_rcwcs_hot | B | t_dec_ns 0.295, t_rst_ns 0.168, p_uw 233 | plan: decision at 1 mV <= 1: met |
| comp_speed | sf_lv_hot | B | t_dec_ns 0.483, t_rst_ns 0.281, p_uw 128 | plan: decision at 1 mV <= 1: met |
| comp_speed | fs_lv_cold | B | t_dec_ns 0.499, t_rst_ns 0.258, p_uw 122 | plan: decision at 1 mV <= 1: met |
| cdac_step | ff_lv_hot | A | beta 0.975, eldc_mv -13.19, su2n_mv -108.0, cm_mv 27.0, t_bpd_ns 0.455 | plan: beta 0.98 (-0.5 %); ELD step -13.2 mV (-0.1 %) |
| cdac_step | ss_hv_cold | A | beta 0.972, eldc_mv -13.21, su2n_mv -108.2, cm_mv 25.1, t_bpd_ns 0.433 | plan: beta 0.98 (-0.8 %); ELD step -13.2 mV (+0.1 %) |
| cdac_step | ss_rcbcs_cold | A | beta 0.987, eldc_mv -12.95, su2n_mv -107.4, cm_mv 27.7, t_bpd_ns 0.722 | plan: beta 0.98 (+0.7 %); ELD step -13.2 mV (-1.9 %) |
| cdac_step | ff_rcwcs_hot | A | beta 0.963, eldc_mv -13.41, su2n_mv -108.7, cm_mv 24.5, t_bpd_ns 0.332 | plan: beta 0.98 (-1.7 %); ELD step -13.2 mV (+1.6 %) |
| cdac_step | sf_lv_hot | A | beta 0.975, eldc_mv -13.19, su2n_mv -108.0, cm_mv 27.9, t_bpd_ns 0.563 | plan: beta 0.98 (-0.5 %); ELD step -13.2 mV (-0.1 %) |
| cdac_step | fs_lv_cold | A | beta 0.974, eldc_mv -13.20, su2n_mv -108.1, cm_mv 27.5, t_bpd_ns 0.580 | plan: beta 0.98 (-0.6 %); ELD step -13.2 mV (+0.0 %) |
| cdac_step | ff_lv_hot | B | beta 0.975, eldc_mv -13.19, su2n_mv -108.0, cm_mv 26.6, t_bpd_ns 0.460 | plan: beta 0.98 (-0.5 %); ELD step -13.2 mV (-0.1 %) |
| cdac_step | ss_hv_cold | B | beta 0.972, eldc_mv -13.21, su2n_mv -108.2, cm_mv 27.0, t_bpd_ns 0.437 | plan: beta 0.98 (-0.8 %); ELD step -13.2 mV (+0.1 %) |
| cdac_step | ss_rcbcs_cold | B | beta 0.987, eldc_mv -12.95, su2n_mv -107.4, cm_mv 29.2, t_bpd_ns 0.730 | plan: beta 0.98 (+0.7 %); ELD step -13.2 mV (-1.9 %) |
| cdac_step | ff_rcwcs_hot | B | beta 0.963, eldc_mv -13.41, su2n_mv -108.7, cm_mv 22.8, t_bpd_ns 0.335 | plan: beta 0.98 (-1.7 %); ELD step -13.2 mV (+1.6 %) |
| cdac_step | sf_lv_hot | B | beta 0.975, eldc_mv -13.19, su2n_mv -108.0, cm_mv 27.5, t_bpd_ns 0.569 | plan: beta 0.98 (-0.5 %); ELD step -13.2 mV (-0.1 %) |
| cdac_step | fs_lv_cold | B | beta 0.974, eldc_mv -13.20, su2n_mv -108.1, cm_mv 29.1, t_bpd_ns 0.586 | plan: beta 0.98 (-0.6 %); ELD step -13.2 mV (+0.0 %) |
| rdac_unit | ff_lv_hot | B | delay_ns 4.80, r_kohm 191.0 | plan: 0.17 Ts = 4.25 ns of the loop's 0.67 Ts (0.192 Ts, excess delay 0.69 Ts) |
| rdac_unit | ss_hv_cold | B | delay_ns 4.74, r_kohm 185.9 | plan: 0.17 Ts = 4.25 ns of the loop's 0.67 Ts (0.190 Ts, excess delay 0.69 Ts) |
| rdac_unit | ss_rcbcs_cold | B | delay_ns 4.26, r_kohm 167.4 | plan: 0.17 Ts = 4.25 ns of the loop's 0.67 Ts (0.171 Ts, excess delay 0.67 Ts) |
| rdac_unit | ff_rcwcs_hot | B | delay_ns 5.28, r_kohm 210.0 | plan: 0.17 Ts = 4.25 ns of the loop's 0.67 Ts (0.211 Ts, excess delay 0.71 Ts) |
| rdac_unit | sf_lv_hot | B | delay_ns 4.81, r_kohm 191.1 | plan: 0.17 Ts = 4.25 ns of the loop's 0.67 Ts (0.193 Ts, excess delay 0.69 Ts) |
| rdac_unit | fs_lv_cold | B | delay_ns 4.70, r_kohm 185.7 | plan: 0.17 Ts = 4.25 ns of the loop's 0.67 Ts (0.188 Ts, excess delay 0.69 Ts) |
| pd | ff_lv_hot | B | i_ua 5.64 (i_vdd_ua 4.53, i_vref_ua 1.11) | pd_current <= 10: met |
| pd | ff_rcwcs_hot | B | i_ua 5.45 (i_vdd_ua 5.44, i_vref_ua 0.01) | pd_current <= 10: met |

## Runs of 2026-12-21: the loop re-centred

`make crossed` on commit cee9657 (2026-12-21, 16:08-16:29 UTC, schematic, nominal sample): the loop
centred on its slow corner (C1 2.46 pF, C2 2.32 pF, the CDAC's beta 1.52 with C_top 472.5 fF;
doc/failures/loop-slow-corner.md), every other block as in the runs above but for the mends they
name. Every run finished.

| bench | ff_lv_hot | ss_hv_cold | ss_rcbcs_cold | ff_rcwcs_hot | sf_lv_hot | fs_lv_cold |
|---|---|---|---|---|---|---|
| ota_loop pm_deg | 90.2 | 88.4 | 91.6 | 88.9 | 92.0 | 90.1 |
| ota_loop cm_pm_deg | 82.2 | 80.6 | 77.2 | 84.3 | 83.2 | 78.8 |
| ota_loop sat_margin_mv | 67.2 | 262.7 | 69.1 | 65.9 | 69.0 | 93.2 |
| ota_loop a0_db | **48.5** | 53.7 | 53.4 | **49.1** | **48.3** | 53.7 |
| bias_start t_us | 0.164 | 0.111 | 0.210 | 0.116 | 0.171 | 0.120 |
| bias_start i_ua | 44.0 | 25.3 | 24.6 | 42.9 | 42.7 | 22.8 |
| comp_speed t_dec_ns | 0.407 | 0.368 | 0.610 | 0.295 | 0.482 | 0.499 |
| cdac_step beta | 1.516 | 1.512 | 1.526 | 1.504 | 1.515 | 1.514 |
| cdac_step su2n_mv | -84.80 | -84.92 | -84.46 | -85.21 | -84.82 | -84.86 |
| rdac_unit delay_ns | 4.80 | 4.74 | 4.27 | 5.28 | 4.81 | 4.70 |
| pd i_ua | 5.62 | - | - | 5.43 | - | - |

Against the rows: ota_pm (>= 55 deg), ota_cm_pm (>= 45 deg), ota_sat_margin (>= 50 mV),
bias_startup_time (<= 1 us), bias_started (>= 1 uA) and pd_current (<= 10 uA) are met at every
crossing; ota_a0 (>= 50 dB) is missed at the three hot crossings, as at ff_hot (signoff/pending).
beta stays within 1.504-1.526 (1.504-1.527 at the locked corners), so the residual compensation
holds its design value across the crossings. The comparator decides within 0.30-0.61 ns at 1 mV.
The RDAC unit's delay still reaches 5.28 ns at ff_rcwcs_hot. No block stopped working, and no row
was missed but ota_a0. comp_speed ran with the comparator of commit cee9657 (RDY = nand of the
latch nodes); rdac_step, top_settle, sarq, the loop decks and comp_offset did not run at the
crossings.

`make crossed CROSSED_PD=` on commit df78012 (2026-12-21, 22:55-23:06 UTC, schematic, nominal
sample), after the comparator's ready became buf_2(xor2(OUTP, OUTN))
(doc/failures/comparator-ready-early.md); every other block as on commit cee9657. Every run
finished; pd was not run (its blocks did not change).

| bench | ff_lv_hot | ss_hv_cold | ss_rcbcs_cold | ff_rcwcs_hot | sf_lv_hot | fs_lv_cold |
|---|---|---|---|---|---|---|
| ota_loop pm_deg | 90.2 | 88.4 | 91.6 | 88.9 | 92.0 | 90.1 |
| ota_loop a0_db | **48.5** | 53.7 | 53.4 | **49.1** | **48.3** | 53.7 |
| bias_start t_us | 0.164 | 0.111 | 0.210 | 0.116 | 0.171 | 0.120 |
| comp_speed t_dec_ns | 0.649 | 0.539 | 0.849 | 0.485 | 0.768 | 0.698 |
| comp_speed t_rst_ns | 0.360 | 0.346 | 0.552 | 0.268 | 0.448 | 0.448 |
| cdac_step beta | 1.516 | 1.512 | 1.526 | 1.504 | 1.515 | 1.514 |
| rdac_unit delay_ns | 4.80 | 4.74 | 4.27 | 5.28 | 4.81 | 4.70 |

The OTA, bias, cdac and RDAC figures are those of the run above. The comparator decides within
0.49-0.85 ns at 1 mV into comp_speed's single load (the plan's 1 ns met at every crossing); the
xor and its buffer add 0.17-0.29 ns against the nand of commit cee9657 there. Missed again:
ota_a0 at the three hot crossings. sarq, rdac_step, top_settle, the loop decks and comp_offset did
not run at the crossings.

## What the crossings found

- **ota_sat_margin missed** in run A at ff_lv_hot (47.2 mV) and ff_rcwcs_hot (46.2 mV), both at the
  error amplifier's diode XMD1; and at the design review's own crossing (sf, 1.08 V, 125 C, rppd bcs;
  a scratch corner in build/, not one of the six) 47.4 mV at the feedforward tail XMTF. The same hot
  crossings gave the lowest OTA gain (a0_db 44.4-44.9 dB) and a gain at the V_L peak of 75-82 %.
  Mended in run B (doc/failures/ota-gain-hot.md): least margin 65.9 mV over the six crossings
  (53.4 mV at the review's crossing), 77.0 mV at ff_hot, 84.6 mV at ss_cold, 176.5 mV at tt; the
  three locked corners re-run (ota_loop and bias_start at tt, ss_cold, ff_hot, schematic,
  2026-12-20, working tree) hold ota_pm (87.0 / 92.9 / 84.8 deg), ota_cm_pm (84.3 / 84.8 / 82.4 deg),
  ota_sat_margin (176.5 / 84.6 / 77.0 mV), bias_startup_time (0.102 / 0.142 / 0.124 us),
  bias_started (32.1 / 19.4 / 54.9 uA) and bias_startup_off (0.0003 / 0.0000007 / 0.038 %).
- **ota_a0 (proposed) is still missed** at the hot crossings in run B: 48.3-49.1 dB (and 48.3 dB at
  ff_hot). See below and signoff/pending.
- The bias starts within 0.11-0.17 us at every crossing in run B (0.07-0.10 us in run A: the wider
  PMOS unit loads VBP three times as much); the plan asks for 0.4 us.
- The comparator decides in 0.30-0.61 ns (the slowest at ss with the short RC, cold, 1.08 V), as
  at the locked corners (0.395 / 0.610 / 0.296 ns at tt / ss_cold / ff_hot; comp_speed, schematic,
  2026-12-20, working tree).
- pd: 5.64 uA at ff_lv_hot and 5.45 uA at ff_rcwcs_hot, against 10 uA. At 1.08 V the VREF pin draws
  1.11 uA of it, at 1.32 V 0.007 uA. The PMOS switches that cut VREF in power-down (the rdac's
  XMPD, w=960u in the working tree's rdac, and the ota's XMSW) have their gates at PD = VDD, which at
  1.08 V is only 0.08 V above their sources at VREF: the likely path, not measured device by device
  (rdac as in the working tree, its redesign in progress). pd at the locked ff_hot with the mended
  ota and bias and the same working tree (schematic, 2026-12-20): 5.45 uA (VREF 0.007 uA), the row
  still met (5.16 uA in the CI run of 2026-12-19 with the first-cut ota, bias, cdac and rdac).
- beta ranges 0.963-0.987 and the ELD step -12.95 to -13.41 mV, in both cdac states, within the
  locked corners' 0.963-0.987 and -12.95 to -13.41 mV (cdac_step at tt / ss_cold / ff_hot: beta
  0.974 / 0.963 / 0.987, schematic, 2026-12-20, working tree with the bootstrapped switch).
- The RDAC unit's current delay reaches 5.28 ns (0.21 Ts) at ff_rcwcs_hot, a little beyond the
  locked corners' 4.35-5.17 ns (rdac_unit at ff_hot / tt / ss_cold: 4.35 / 4.74 / 5.17 ns, nominal
  sample, schematic, 2026-12-20, working tree): the loop's excess delay there is about 0.71 Ts, not
  the 0.67 Ts it is designed for. No row bounds it; the model should take the unit delay of each
  corner it runs.

## The OTA's gain: two proposed rows (design-review F2)

`ota_loop` now prints `a0_db` (the OTA's differential gain at 1 kHz, OUTP - OUTN over INP - INN,
inside the filter with its loads) and `gain_vlpk_pct`: a DC differential input through R_IN holds
OUTP - OUTN at +150 mV and at -150 mV, an .ac at each point gives the incremental gain at 1 kHz,
and the figure is the worse of the two in % of the gain at zero output (a failed measure voids the
run). Both are proposed as project rows:

- **ota_a0 >= 50 dB.** The OTA's finite gain scales the filter's in-band gain by about
  1/(1 + NG/A) (NG the filter's noise gain, about 86 at DC with R_IN, the RDAC and R2) and moves the
  resonator's poles off the jw axis: the design review's `.ac` of the first cut gave a DC gain of
  45.8 at tt (A0 48.5 dB) and 39.2 at ff_hot (A0 43.9 dB) against 60.6 ideal, and a resonator Q of
  3.1 and 2.4. The loop shapes quantization noise only as deep as that in-band gain: the review's
  outside loop model lost 0.3 dB of SQNR at tt (48.5 dB) and 3.6 dB at ff_hot (43.9 dB), none at
  ss_cold (50.2 dB). The loop is weakest at the long RC (k x 0.81: 65.1 dB ideal, about 83 uV of
  quantization noise of the 126 uV budget, with some 5 uV to spare by the review's F3), and a crossing
  such as ff_rcwcs_hot puts that RC beside a hot OTA: there no dB can be lost to gain. So the gain
  must stay at or above 48.5 dB (the one figure at which the model lost no more than 0.3 dB) at
  every instant; the plan's OTA budget, A0 >= 50 dB (architecture.md), leaves 1.5 dB of that for the
  gain lost over the V_L swing, which the second row bounds.
- **ota_gain_at_vl_peak >= 85 %** at +-150 mV differential output. V_L carries shaped quantization
  error only; its peak so far is 44-104 mV (loop_dc, the seven runs of the CI run of 2026-12-19
  that finished, first-cut OTA), the plan's is 0.2 FS = 80 mV and 0.41 FS = 164 mV with the loop's coefficients x 1.23 (short RC). +-150 mV covers
  the measured peaks with margin. At those instants the loop's gain is the incremental gain: with A0
  at its 50 dB row, 85 % (-1.4 dB) keeps it at 48.6 dB, above the 48.5 dB of the row before. The
  vl_peak rows' +-300 mV ("the OTA's linear range") do not bound it: the first cut kept x0.78 at
  +-150 mV and x0.35 at +-300 mV at ff_hot (review F2), and 75-82 % at the hot crossings here.

Results against them, run B: ota_a0 met at tt (52.2 dB), ss_cold (53.7 dB) and the three cold
crossings (53.4-53.7 dB), missed at ff_hot (48.3 dB) and the hot crossings (48.3-49.1 dB);
ota_gain_at_vl_peak met everywhere (91.5 % ff_hot, 86.1-91.7 % at the hot crossings, >= 97.8 %
elsewhere).

## Not run

rdac_step (new in signoff/ctdsm.toml on 2026-12-20; `crossed.toml` took its entry after the runs
here: the bench list is kept by hand, since including signoff/ctdsm.toml would bring its locked
corners), loop_dc, loop_sine, power, sarq and comp_offset at the crossings (each 20-90 minutes of one core a
run, or 30 samples); loop_dc and loop_sine with the mended OTA at any corner but one (loop_dc at tt, +0.5 FS,
schematic, 2026-12-20, working tree with its decks as they stood at 11:22 UTC: err_pct 0.26 % FS,
fs_run 0, wake_err_pct 0.26 % FS, wake_fs_run 1, release_cycle 21, vl_peak_mv 60.3; every row met); the design review's
crossing (sf, 1.08 V, 125 C, rppd bcs) is not in `crossed.toml` (ota_loop ran there from a scratch
configuration only); pd at the cold crossings and at sf_lv_hot (pd_current is a row at fast and
125 C; the sf_lv_hot run that the first version of the target queued was stopped to free its slot
for pd at ff_hot with the mended ota and bias).
