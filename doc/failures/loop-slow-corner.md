# The loop was centred on typical and had no margin at its slow corner

Seen (schematic, the circuit of commit 65afd58, `loop_sine` with `signoff sim`, 2026-12-21, tone on
bin 3, noiseless, the windowed estimator of doc/failures/sndr-estimator.md; the figure from cycle
49, then the least and largest over the eight record starts):

| corner | SNDR (dB) | over 8 starts (dB) | V_L peak (mV) |
|---|---|---|---|
| tt | 69.74 | 69.74-69.84 | 82 |
| ss_cold | 65.29 | 65.11-65.29 | 77 |
| ff_hot | 68.96 | 68.96-69.29 | 121 |

The design review (P6) read 64.17-64.37 dB at ss_cold on its run. The locked `sndr_model` row adds
noise, offsets and RDAC mismatch at the worst corner, and at ss_cold the noiseless loop alone
already leaves about 120 uV in band against 126 uV for everything.

Cause: the spread of the resistors and capacitors. At ss_cold (rppd and cap_cmim at wcs: x1.089
and x1.100 in the model's corner table) every time constant of the filter is about 1.2 times its
typical value, the noise-transfer function's zeros and its gain fall, and the in-band
quantization noise rises. The review found the resistors and capacitors alone decide it (tt
devices with wcs passives: 64.07-64.32 dB; ss devices with typical ones: 72.65-73.01 dB).

## The model's loop core

`model/` (numpy, scipy): the single-amplifier biquad from its R and C at a corner's res and cap,
the OTA as A0 with two poles and a zero fitted to the filter's response on transistors, each RDAC
unit as a ladder of four rppd pieces whose delay is the unit's (rdac_unit), the units switching
0.35 ns after CLK falls, the quantizer deciding y = VIN + V_L + beta (VIN - DAC(D[n-1])) with
beta from cdac_step, 16 levels; integrated exactly between the sampling and switching instants
(state space, matrix exponential); the windowed estimator. `python3 -m model.loop_sine` prints the
SNDR of long records (8192 codes, eight tones over the band, their noise powers averaged) and the
spread of `loop_sine`'s own 512-code record over 40 tone phases (fixed seed).

The circuit of commit 65afd58 (`python3 -m model.loop_sine --design 65afd58`, 2026-12-21) against
the transistor runs above:

| corner | model, long records (dB) | model, loop_sine's record p10 / p50 / p90 (dB) | transistors (dB) |
|---|---|---|---|
| tt | 69.92 | 68.86 / 71.54 / 73.71 | 69.74 |
| ss_cold | 67.12 | 64.54 / 67.10 / 72.22 | 65.29 |
| ff_hot | 70.89 | 69.37 / 71.04 / 74.00 | 68.96 |

The transistor figure lies 0.2, 1.8 and 1.9 dB under the model's long records, between the 10th
and the 50th percentile of the model's records of the same length at every corner. One 512-code
record of a noiseless loop is one draw from a spread of about 5 dB (p10 to p90), so a single
transistor run can't measure a gap of 2 dB; the sweep below gives eight.

What the model says costs the loop at ss_cold (long records, each step from the full model): an
ideal OTA +0.5 dB; then no RDAC unit delay -0.3 dB, no switching delay +0.4 dB, beta 0.98 +0.0 dB
(67.81 dB in all, the ideal loop with these time constants). The terms interact: the OTA alone
costs 1.3 dB against that ideal loop (66.54 dB), the unit delay alone gains 0.5 dB (68.32 dB). The review's
2.3 dB between its ideal sketch and the transistor run is thus mostly the record's draw and the
time-constant spread, with about 0.7 dB from the blocks.

## Why the time constants could not simply be shortened

The DAC's current reaches the virtual ground half a cycle late (latched at CLK fall) plus the RDAC
unit's own delay of 4.35-5.17 ns: about 0.70 Ts of excess loop delay. With beta 0.98 the model
loses stability at ff_hot with its loop gain raised 15 % as soon as C1 and C2 shrink by 7 %
(C x0.93: 58.7 dB, V_L peak 1037 mV); at the values of commit 65afd58 that case already peaks at
328 mV. Raising beta, the residual compensation of the CDAC, compensates the longer delay.

Explored in the model (long records of three to eight tones, 2026-12-21; C1 and C2 scaled together,
beta against 0.98, R1 and R2 against their values):

| C | beta | R1 | ss_cold (dB) | tt (dB) | ff_hot x1.15 (dB, V_L mV) | ff_hot x1.30 (dB, V_L mV) |
|---|---|---|---|---|---|---|
| x1.00 | x1.00 | x1.00 | 67.2 | 69.9 | 71.7, 308 | - |
| x0.93 | x1.00 | x1.00 | 68.1 | 70.7 | 58.7, 1037 (unstable) | - |
| x0.93 | x1.25 | x1.00 | 68.2 | 70.5 | 71.6, 225 | 71.4, 495 |
| x0.90 | x1.35 | x1.00 | 68.3 | 71.2 | 71.5, 224 | 71.9, 386 |
| x0.86 | x1.15 | x1.00 | 69.4 | 71.4 | 58.7, 1010 (unstable) | 41.2, 2847 |
| x0.86 | x1.35 | x1.00 | 69.4 | 71.1 | 71.3, 297 | 64.8, 841 |
| **x0.86** | **x1.45** | **x1.00** | **69.1** | **71.5** | **71.3, 205** | **72.0, 387** |
| x0.86 | x1.60 | x1.00 | 69.6 | 71.8 | 71.4, 184 | 71.8, 250 (V_L 247 at ss_cold) |
| x0.86 | x1.75 | x1.00 | 61.2 | 65.6 | 71.4, 314 | 71.7, 231 (V_L 448-535 mV at the three corners) |
| x0.86 | x1.45 | x0.90 | 70.0 | 71.4 | 71.3, 222 | 71.8, 461 |
| x0.80 | x1.50 | x1.00 | 70.3 | 71.8 | 71.2, 253 | 67.0, 659 |
| x0.80 | x1.70 | x1.00 | 66.5 | 71.2 | 71.0, 202 | 71.8, 278 (V_L 384 at ss_cold) |

Too little beta leaves ff_hot unstable, too much over-compensates the slow corner. At C x0.86 the
window runs from about x1.35 to x1.65; x1.45 sits inside it. C x0.80 gains 1 dB at ss_cold but
leaves a narrower window; R1 x0.9 gains 0.6 dB and gives up margin at ff_hot x1.30.

## Attempt 1: C1 and C2 x0.86, beta 1.42 (commit b6d98fc)

C1 and C2 x0.86 (C2 2.89 -> 2.49 pF, C1 3.07 -> 2.64 pF; R_IN, R1, R2 and the RDAC unchanged) and
the CDAC's beta 0.98 -> 1.42 (C_top 371 -> 454 fF a side: C_ESW 73.5 -> 106.5 fF, C_e 4.9 -> 7.1
fF; C_EF 85.75 -> 135.25 fF; C_S unchanged). Loop coefficients at typical resistors and capacitors:
k1 1.73 -> 2.01, k2 0.78 -> 1.05, wp 0.1134 -> 0.1318 rad/sample.

Attempt 1 in the model (`python3 -m model.loop_sine --design b6d98fc`, 2026-12-21):

| corner | long records (dB) | V_L peak (mV) | loop_sine's record p10 / p50 / p90 (dB) |
|---|---|---|---|
| tt | 71.18 | 149 | 70.28 / 72.17 / 75.59 |
| ss_cold | 69.03 | 140 | 67.48 / 69.11 / 74.31 |
| ff_hot | 70.81 | 167 | 69.53 / 72.06 / 74.10 |
| ff_hot, loop gain x1.15 | 71.25 | 209 | 70.19 / 72.42 / 74.48 |
| ff_hot, loop gain x1.30 | 71.89 | 387 | 69.58 / 73.50 / 75.65 |

Side effects, schematic, `signoff sim`, 2026-12-21: cdac_step beta 1.4136 / 1.4034 / 1.4266 at tt /
ss_cold / ff_hot (0.9738 / 0.9629 / 0.9869 before); the SAR LSB at the top plate 26.9 -> 22.0 mV;
comp_speed at tt 0.394 ns at 1 mV (in the larger top-plate load); comp_offset 3.41 mV (30 samples,
tt, 1.08 V, unchanged); top_settle 0.100 mV at ss_cold; the sarq plan regenerated for beta 1.42.

## On transistors: the sine sweep (attempt 1 of the re-centring)

`make sine-sweep` on commit b6d98fc (2026-12-21, schematic, noiseless; doc/sine_sweep.md), against
the model's records of the same length, tone and corner (p10 / p50 / p90 over 40 phases):

| corner | bin | transistors (dB) | over 8 starts (dB) | model p10 / p50 / p90 (dB) |
|---|---|---|---|---|
| tt | 1 | 68.31 | 68.31-68.41 | 69.10 / 71.51 / 73.31 |
| tt | 3 | 71.68 | 71.49-71.68 | 70.28 / 72.17 / 75.59 |
| tt | 7 | 70.36 | 70.36-70.66 | 70.08 / 72.14 / 73.87 |
| tt | 11 | 69.68 | 69.68-69.75 | 69.36 / 71.37 / 73.48 |
| tt | 15 | 69.45 | 69.31-69.45 | 68.95 / 70.51 / 74.02 |
| ss_cold | 3 | **66.14** | 66.14-66.14 | 67.48 / 69.11 / 74.31 |
| ss_cold | 7 | 71.78 | 71.75-71.78 | 66.85 / 69.14 / 72.11 |
| ff_hot | 3 | 70.81 | 70.81-70.88 | 69.53 / 72.06 / 74.10 |

At tt every transistor record lies between the model's 10th and 50th percentiles but bin 1's
(0.8 dB under its 10th): over the five tones the transistor loop reads 1.6 dB under the model's
medians. ss_cold rose from 65.29 to 66.14 dB on bin 3 and reads 71.78 dB on bin 7 (the two
records' noise averaged: 68.1 dB); ff_hot from 68.96 to 70.81 dB.

The target of 67 dB at ss_cold is met on bin 7 and missed on bin 3. The bin-3 record's in-band
error sits at the band edge: bins 15 and 16 read -76 and -71 dBFS (the same bins of the bin-7
record: -89 and -82), while bins 5-14 stay at -86 to -103 dBFS; harmonics 2-4 of the tone read
-81 to -85 dBc. At ss_cold the noise-transfer function's zeros sit at 0.70 MHz (bin 9), so the
shaped noise climbs steeply over bins 12-16; in the bin-3 record it lies 11-13 dB higher in bins
15-16 than in the bin-7 record (why the record of that tone holds more there is not found).

## Attempts 2 and 3

Both move the zeros further up at the slow corner, in working copies of commit 1a432cc, and ran as
`signoff sim` of `loop_sine` (2026-12-21, schematic, noiseless) after the CI verification of that
commit, while attempt 1 was the committed design.

- Attempt 2: C1 2.46 pF, C2 2.32 pF (x0.80 of commit 65afd58's), beta 1.52 (C_e 7.6 fF, C_EF
  146.5 fF, C_top 472.5 fF); k1 2.16, k2 1.21, wp 0.1415 at typical. Model: ss_cold 70.0 dB on
  long records, ff_hot with its loop gain x1.15 stable (V_L peak 240 mV), x1.30 541 mV.
- Attempt 3: attempt 2 with R1 x0.9 (16.25 kOhm) and beta 1.57 (C_e 7.85 fF, C_EF 152.1 fF).
  Model: ss_cold 71.1 dB, ff_hot x1.15 V_L peak 222 mV, x1.30 463 mV, V_L peak 206 mV at ss_cold.

| corner | bin | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| ss_cold | 3 | 66.14 | 76.61 (76.49-76.61) | 68.36 (68.36-68.42) |
| ss_cold | 7 | 71.78 | 69.72 (69.68-69.72) | 72.08 (72.07-72.08) |
| tt | 3 | 71.68 | 72.57 (72.49-72.57) | not run |
| ff_hot | 3 | 70.81 | 71.78 (71.69-71.78), V_L peak 140 mV | 69.94 (69.85-69.94), V_L peak 144 mV |

Both attempts read more than 67 dB at ss_cold on both tones (attempt 2: 76.61 and 69.72 dB;
attempt 3: 68.36 and 72.08 dB), where attempt 1 reads 66.14 on bin 3. The records still spread by
several dB from one tone to the next (attempt 2's bin 3 against its bin 7: 6.9 dB), as the model's
records do, so two tones a corner rank the attempts only roughly. Attempt 2 was taken: of the
two it is the better at ss_cold with its two tones' noise averaged (71.9 dB against 69.8) and at
ff_hot on transistors, with less beta and a smaller V_L peak at ss_cold in the model (160 mV
against 206).

## Fix: attempt 2 (commit 56ec2c3)

C1 2.46 pF, C2 2.32 pF (about x0.80 of commit 65afd58's; R_IN, R1, R2 and the RDAC unchanged) and
the CDAC's beta 1.52 (C_top 472.5 fF a side: C_ESW 114 fF, C_e 7.6 fF; C_EF 146.5 fF; C_S
unchanged). Loop coefficients at typical resistors and capacitors: k1 2.16, k2 1.21, wp 0.1415
rad/sample (1.73, 0.78, 0.1134 at commit 65afd58).

Block runs on the schematic (`signoff sim`, 2026-12-21): cdac_step beta 1.5136 / 1.5037 / 1.5265
at tt / ss_cold / ff_hot, su2n_mv -84.87 / -85.20 / -84.44; top_settle 0.106 mV at ss_cold;
comp_speed at tt 0.394 ns at 1 mV; the SAR LSB at the top plate 21.2 mV; the sarq plan
regenerated for beta 1.52.

The model with those betas (`python3 -m model.loop_sine`, and `--gain 1.15`, `--gain 1.30` at
ff_hot, 2026-12-21):

| corner | long records (dB) | V_L peak (mV) | loop_sine's record p10 / p50 / p90 (dB) |
|---|---|---|---|
| tt | 71.92 | 176 | 70.57 / 73.51 / 75.86 |
| ss_cold | 70.63 | 172 | 68.52 / 71.65 / 74.00 |
| ff_hot | 70.65 | 183 | 68.69 / 71.24 / 74.62 |
| ff_hot, loop gain x1.15 | 71.50 | 234 | 68.30 / 71.79 / 75.26 |
| ff_hot, loop gain x1.30 | 71.48 | 541 | 69.90 / 72.37 / 75.87 |

`make sine-sweep` on commit 56ec2c3 (2026-12-21, schematic, noiseless; doc/sine_sweep.md) against
the model's records of the same tone and corner (40 phases, fixed seed):

| corner | bin | transistors (dB) | over 8 starts (dB) | V_L peak (mV) | model p10 / p50 / p90 (dB) |
|---|---|---|---|---|---|
| tt | 1 | 69.96 | 69.96-70.09 | 105 | 68.55 / 71.97 / 75.29 |
| tt | 3 | 72.57 | 72.48-72.57 | 110 | 70.57 / 73.51 / 75.86 |
| tt | 7 | 71.88 | 71.88-71.96 | 139 | 69.98 / 71.59 / 74.66 |
| tt | 11 | 72.70 | 72.70-72.98 | 159 | 70.32 / 71.68 / 74.25 |
| tt | 15 | 69.31 | 69.23-69.31 | 190 | 69.89 / 71.62 / 73.89 |
| ss_cold | 3 | 76.61 | 76.49-76.61 | 95 | 68.52 / 71.65 / 74.00 |
| ss_cold | 7 | 69.72 | 69.68-69.72 | 110 | 68.38 / 70.22 / 72.27 |
| ff_hot | 3 | 71.78 | 71.69-71.78 | 140 | 68.69 / 71.24 / 74.62 |

ss_cold reads 76.61 and 69.72 dB on its two tones, over the 67 dB aimed at, and every tone at
every corner reads 69.2 dB or more (attempt 1: 66.14 dB at ss_cold on bin 3, 68.31 dB at tt on
bin 1). Over the five tt tones the transistor loop reads 0.8 dB under the model's medians (1.6 dB
for attempt 1); ss_cold's bin-3 record lies above the model's 90th percentile, bin 15 at tt 0.7
dB under its 10th. ff_hot with its loop gain raised 15 % stays stable in the model (V_L peak 234
mV); at x1.30 the peak reaches 541 mV, so the margin left for gain beyond 15 % is small.


After the comparator's ready changed (xor2 of the outputs, commit 64b8b67, then a buf_2 after it,
commit e2ef7ca; doc/failures/comparator-ready-early.md), `make sine-sweep` on commit df78012
(2026-12-21, schematic, noiseless; doc/sine_sweep.md) read 66.71 / 68.92 / 68.93 / 72.94 / 70.78 dB
at tt on bins 1 / 3 / 7 / 11 / 15, 69.38 and 68.80 dB at ss_cold on bins 3 and 7, and 74.42 dB at
ff_hot: ss_cold stays over 67 dB on both tones, and bin 1 at tt, 66.71 dB, is now the least. The
model's defaults were not changed with the ready: it has no SAR timing of its own.
