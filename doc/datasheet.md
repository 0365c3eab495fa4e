# ctdsm datasheet

Second-order continuous-time delta-sigma modulator, hard macro for the IF path of an automotive
FMCW radar, IHP SG13G2 (sg13_lv devices only). Status: **first cut, schematic only** — every block
is transistors, none is drawn; the layout core, the model and the logic's flow are not built yet
(signoff/pending).

## Features

- 40 MS/s, 4-bit code (16 levels), OSR 16, 1.25 MHz signal band
- loop filter: one feedforward-compensated two-stage OTA in a single-amplifier biquad (rppd,
  cap_cmim); NTF zeros at 0.72 MHz (plan)
- charge-domain residual excess-loop-delay compensation inside the SAR CDAC: C_ESW carries the
  previous code on its bottom plates while all top-plate capacitance samples the input; no direct
  feedback DAC, no dynamic-range scaling
- 4-bit resistor feedback DAC, units of four series rppd pieces (R_u 187.5 kOhm), retimed at the
  CLK falling edge
- asynchronous 4-bit SAR with a double-tail comparator and a ready detector; monotonic switching
- power-down with the clock gated at the input; defined wake-up: loop released after cycle 20,
  VALID from cycle 37

## Operating conditions

| parameter | value |
|---|---|
| VDD | 1.08-1.32 V (one supply for analog and logic) |
| temperature | -40 to 125 C |
| VREF | 1.00 V from the bench, returned to VSS |
| input | 0.8 Vpp differential full scale, common mode 0.30 V, 5 kOhm input resistors per side |
| CLK | 40 MHz, 50 % duty |
| power-up | PD high while VDD rises (the logic's only reset is PD; see the port table in README) |

## Code

V(D) = (2D - 15)/15 x 0.4 V differential; 53.3 mV a code; 0 and 15 are full scale. D changes at the
CLK falling edge and is read at the rising edge; it is 8 in power-down and through the loop reset.

## Performance

Schematic figures from the CI run of 2026-12-19 (commit 3da4f6b); the complete table with limits and
states is README's, every run's value is in doc/results.md.

| figure | value | conditions |
|---|---|---|
| SNDR, 1.25 MHz band, -3 dBFS | not measured yet | the tt run stopped at cycle 428 of 560 with 'timestep too small' (doc/failures/loop-timestep.md) |
| DC tracking error | 0.23 % FS worst | seven of nine runs at -0.5, 0, +0.5 FS over tt, ss_cold, ff_hot (two runs stopped) |
| wake-up | loop released at cycle 21, VALID at 37, no full-scale run longer than 2 cycles | same runs |
| power-down current, VDD and VREF | 5.16 uA | ff_hot (1.32 V, 125 C), CLK running |
| comparator offset sigma | 3.47 mV | 30 fixed-seed samples, tt, 1.08 V |
| OTA phase margin in the filter | 101.9-107.6 deg (CM loops 82.9-85.1) | tt, ss_cold, ff_hot |
| OTA unity-gain frequency of the loop | 98-137 MHz | tt, ss_cold, ff_hot |
| SAR quantizer at ff_hot | 30 of 30 checked codes right, fourth decision 4.16 ns after the rising edge (8.33 ns to spare) | sarq with the synthesised logic on transistors; the tt and ss_cold runs stopped |
| bias start-up | 0.061-0.085 us | from PD release, OTA loaded |
| RDAC unit sigma | 0.037 % | 30 samples, tt |
| power at tt | not measured yet | the run stopped (doc/failures/power-timestep.md); bias and OTA alone draw 0.47 mW (ota_loop, tt) |

## Plots

![codes of four finished loop_dc runs](img/dc_codes.png)

Codes of four finished loop_dc runs of the CI run of 2026-12-19 (schematic; drawn by
`python3 scripts/plot_loop.py build/signoff/ctdsm/spec tt_vin_fs_-0.5 tt_vin_fs_0.5
ss_cold_vin_fs_0.0 ff_hot_vin_fs_0.5`): code 8 through the loop reset, one or two cycles of
overload at the release (cycle 21), then the loop settles within a few cycles, well before VALID
(cycle 37). The spectrum plot waits for a finished loop_sine run.
