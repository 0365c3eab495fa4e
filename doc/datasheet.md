# ctdsm datasheet

Second-order continuous-time delta-sigma modulator, hard macro for the IF path of an automotive
FMCW radar, IHP SG13G2 (sg13_lv devices only). Status: **schematic only** — every block
is transistors, none is drawn; the layout core, the model and the logic's flow are not built yet
(signoff/pending).

## Features

- 40 MS/s, 4-bit code (16 levels), OSR 16, 1.25 MHz signal band
- loop filter: one feedforward-compensated two-stage OTA in a single-amplifier biquad (rppd,
  cap_cmim), centred on its slow corner: resonance at 0.84 MHz with typical resistors and
  capacitors, 0.70 MHz at ss_cold (wcs), 1.01 MHz at ff_hot (bcs)
- charge-domain residual excess-loop-delay compensation inside the SAR CDAC: C_ESW carries the
  previous code on its bottom plates while all top-plate capacitance samples the input; no direct
  feedback DAC, no dynamic-range scaling
- 4-bit resistor feedback DAC, units of four series rppd pieces (R_u 187.5 kOhm), retimed at the
  CLK falling edge by one matched driver slice a bit, so that every unit switches with the same edge
  at the same instant in both directions
- asynchronous 4-bit SAR with a double-tail comparator and a ready detector; monotonic switching
- power-down with the clock gated at the input; defined wake-up: loop released after cycle 20,
  VALID from cycle 37

## Operating conditions

| parameter | value |
|---|---|
| VDD | 1.08-1.32 V (one supply for analog and logic) |
| temperature | -40 to 125 C |
| VREF | 1.00 V from the bench, returned to VSS |
| input | 0.8 Vpp differential full scale, common mode 0.30 V, 5 kOhm input resistors per side; specified with a 50 Ohm source a side; a source resistance R_S a side lowers the gain by about R_S / 5 kOhm; bootstrapped top-plate switches draw about 1.6 uA a pin at 0.5 V |
| CLK | 40 MHz, 50 % duty |
| power-up | PD high while VDD rises (the logic's only reset is PD; see the port table in README) |

## Code

V(D) = (2D - 15)/15 x 0.4 V differential; 53.3 mV a code; 0 and 15 are full scale. D changes at the
CLK falling edge and is read at the rising edge; it is 8 in power-down and through the loop reset.

## Performance

Schematic figures from the CI verification of 2026-12-21 (`.ci/run` on a clean clone of commit
e2ef7ca), unless a line says otherwise; the complete table with limits and states is README's, every
run's value is in doc/results.md.

| figure | value | conditions | source |
|---|---|---|---|
| SNDR, 1.25 MHz band, -3 dBFS | 68.9 dB (spec 64) | tt, 512 codes from cycle 49, tone at 234 kHz, Hann window | loop_sine, schematic; devices are noiseless in transient |
| SNDR over the band and corners | 66.7-72.9 dB at tt (78-1172 kHz); 69.4 / 68.8 dB at ss_cold (234 / 547 kHz); 74.4 dB at ff_hot | as above | make sine-sweep, commit df78012, schematic |
| DC tracking error | 0.31 % FS worst | -0.5, 0, +0.5 FS at tt, ss_cold, ff_hot, 50 Ohm source a side, mean of cycles 33-288 | loop_dc, schematic |
| wake-up | loop released at cycle 21, VALID at 37, at most 2 full-scale cycles, settled within 0.16 % FS | same runs | loop_dc, schematic |
| wake-up after a 10 us supply ramp (PD high) | no full-scale cycle, 0.00 % FS error in cycles 49-80 | tt | power_up, schematic |
| overload recovery | 5 cycles after 32 cycles at 1.25 FS | ss_cold | overload, schematic |
| power | 0.75 mW | tt, 1.2 V, 27 C, running at -3 dBFS after VALID | power, schematic, logic as kit cells |
| power-down current, VDD and VREF | 5.44 uA | ff_hot (1.32 V, 125 C), CLK running | pd, schematic |
| comparator offset sigma | 3.82 mV | 30 fixed-seed samples, tt, 1.08 V, on the cdac's top plates, trip point by binary search to 0.25 mV | comp_offset, schematic |
| OTA phase margin in the filter | 86.6-94.5 deg (CM loops 80.1-81.7) | tt, ss_cold, ff_hot | ota_loop, schematic |
| OTA gain in the filter | 52.2 / 53.7 / 48.3 dB (row 50: ff_hot open) | tt / ss_cold / ff_hot | ota_loop, schematic |
| SAR quantizer | 0 wrong of the checked codes, fourth decision 9.89 ns after the rising edge (2.59 ns to spare) | ss_cold | sarq, schematic, logic as kit cells |
| RDAC switching | instants within 28.5 / 76.5 / 24.6 ps over groups, sides and directions; nonlinear step charge 0.27 / 0.38 / 0.21 fC (one LSB: 267 fC a cycle) | tt / ss_cold / ff_hot | rdac_step, schematic |
| top-plate settling after the largest D[n-1] step | 0.106 mV worst | ss_cold, VIN at both ends of the range | top_settle, schematic |
| bias start-up | 0.10-0.14 us | from PD release, OTA loaded | bias_start, schematic |
| RDAC unit sigma | 0.037 % | 30 samples, tt | rdac_unit, schematic |

## Plots

![output spectrum at tt](img/spectrum_tt.png)

Output spectrum (Hann window, dBFS a bin) of the 512 codes from cycle 49 of `loop_sine` at tt in
the CI verification of 2026-12-21 (schematic; drawn by `scripts/plot_loop.py` from that run's
folder; commit e2ef7ca): 68.9 dB in band.

![SNDR against input frequency](img/sndr_vs_freq.png)

SNDR against input frequency, `make sine-sweep` of 2026-12-21 (commit df78012, loop_sine,
schematic, noiseless, -3 dBFS; `scripts/sine_sweep.py`): 66.7-72.9 dB at tt over the band, 69.4 dB
(234 kHz) and 68.8 dB (547 kHz) at ss_cold, 74.4 dB at ff_hot; the bars are each record's spread
over eight start cycles (doc/sine_sweep.md).

![codes of four loop_dc runs](img/dc_codes.png)

Codes of four loop_dc runs of the CI verification of 2026-12-21 (commit e2ef7ca, schematic; `python3 scripts/plot_loop.py
RUNROOT tt_vin_fs_-0.5 tt_vin_fs_0.5 ss_cold_vin_fs_0.0 ff_hot_vin_fs_0.5`): code 8 through the
loop reset, at most one cycle of overload at the release (cycle 21), then the loop settles within a
few cycles, well before VALID (cycle 37).

![DC error against the input](img/dc_transfer.png)

DC error against the input, `make dc-sweep` of 2026-12-20 (commit 617f087, loop_dc at tt,
schematic; `scripts/plot_dc_transfer.py`; +0.75 and +0.85 FS run again at commit 4af655a, the same
circuit): all 18 inputs, -0.85 to +0.85 FS, finished, the error growing with |input| to 0.47 % FS
(a gain error near 0.55 %) (doc/dc_sweep.md). The circuit of that sweep is the one before the
change of doc/failures/cdac-track-kick.md and before the loop was re-centred
(doc/failures/loop-slow-corner.md).
