# ctdsm: continuous-time delta-sigma modulator for an FMCW radar IF path (IHP SG13G2)

A hard macro for the IF receive path of an automotive FMCW radar: a second-order continuous-time
delta-sigma modulator, 40 MS/s, 4-bit code, 1.25 MHz band (OSR 16), 64 dB SNDR at -3 dBFS, with a
power-down state and a defined wake-up. sg13_lv devices only, 1.08-1.32 V, -40 to 125 C.

Its mark is **charge-domain residual excess-loop-delay compensation inside the SAR CDAC**: the
switched part C_ESW of the ELD capacitor C_ELDC carries the previous code D[n-1] on its bottom
plates while every top-plate capacitance samples the input, so the comparator decides
y = VIN + V_L + beta (VIN - DAC(D[n-1])) referred to C_S. The residual holds no signal, the loop
filter carries only shaped quantization error, and no direct feedback DAC is needed.

## Block diagram

```
 VINP/N --+--R_IN--+--> SAB: one OTA + R1 R2 C1 C2 --V_L----------------+ C_S bottom plates
          |        ^     (design/sab.spice, ota.spice, bias.spice)       v
          |        +-- RDAC: 1,2,4,8 x R_u per side, retimed at CLK fall  <-- Q (code)
          |            (design/rdac.spice)                               |
          +--> C_S and C_ELDC top plates (VIN sampled at CLK rise) --> comparator --RDY--> sar_ctrl --> D[3:0]
               C_ESW bottom plates: D[n-1] (the RDAC's latched bits)    (cdac.spice,      (rtl/sar_ctrl.sv)
                                                                         comparator.spice)
 CLK --> kit clock gate (closed in PD) --> sar_ctrl, RDAC retiming latches
```

## Ports (top cell `ctdsm`, design/ctdsm.spice)

| port | dir | meaning |
|---|---|---|
| VINP, VINN | in | IF input, 0.8 Vpp differential full scale, common mode 0.30 V (doc/headroom.md); 5 kOhm input resistors and the sampling top plates load it, and each bootstrapped top-plate switch takes C_b x VIN from its pin every track (about 1.6 uA at 0.5 V, a 310 kOhm load) |
| CLK | in | 40 MHz, 50 % duty. Low: track. Rising edge: sampling. High: SAR window |
| VREF | in | 1.00 V reference, returned to VSS; feeds the RDAC units and the CDAC bottom plates |
| PD | in | power-down, high = off, asynchronous; gates CLK at the macro input. **PD must be high while VDD rises** and stay high until VDD is within 1.08-1.32 V: PD is the logic's only reset, and with PD low through the ramp the wake-up counter, VALID and the code register start at random (`power_up` ramps VDD over 10 us with PD high and releases PD once VDD is in range: the wake-up holds at tt. The same ramp with PD low, run once outside CI (tt, 0 FS, the logic of commit 4af655a as kit cells, schematic, 2026-12-20): the wake-up counter runs as soon as the cells switch, RSTL falls at 4.73 us (VDD 0.57 V) and VALID rises at 5.13 us (VDD 0.62 V), 4 us before VDD reaches 1.08 V, while the codes stay 8 until VDD is near 0.83 V and only then follow the input: with PD low through the ramp VALID does not mean valid codes) |
| D3..D0 | out | code 0-15, changes at the CLK falling edge, read at the rising edge; 8 in power-down and through the loop reset. V(D) = (2D - 15)/15 x 0.4 V |
| VALID | out | low in power-down and through wake-up; high from cycle 37 after PD falls |
| VDD, VSS | supply | 1.08-1.32 V, one supply for analog and logic |

Common modes, every block's ports and the cycle: `doc/blocks.md`. Top level: `design/ctdsm.spice` (included by
the benches). Headroom choices: `doc/headroom.md`. Design review guards: `doc/design_review.rst`.

## Results

All figures below are **schematic** (every block as transistors, no layout drawn), from the CI
verification of 2026-12-21 (`.ci/run` on a clean clone of commit e2ef7ca, ../shared beside it,
HOME empty, CI=true, ngspice 45, `signoff run -j 8`, 35 minutes in all, SIGNOFF OPEN), unless a
line says otherwise. The full table of every run is `doc/results.md` (generated from that run's
spec/values.csv); rows still open, with their reasons: `signoff/pending`. SNDR figures come from a
Hann-windowed spectrum (doc/failures/sndr-estimator.md); the transient devices are noiseless.

| row (limit) | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|
| dc_tracking, loop_dc err_pct (<= 1 % FS; inputs -0.5, 0, +0.5 FS, 50 Ohm source a side) | 0.23, 0.00, 0.29 | 0.26, 0.00, 0.26 | 0.31, 0.00, 0.31 | met |
| dc_no_fs_run, loop_dc fs_run (<= 7 cycles) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | met |
| wakeup_settled, loop_dc wake_err_pct (<= 1 % FS) | 0.05, 0.00, 0.05 | 0.05, 0.16, 0.05 | 0.10, 0.05, 0.10 | met |
| wakeup_no_overload, loop_dc wake_fs_run (<= 7 cycles) | 1, 0, 1 | 1, 0, 1 | 2, 0, 1 | met |
| sndr_transistors_tt, loop_sine sndr_db (>= 64 dB, tt) | 68.92 | - | - | met |
| power_tt, power p_mw (<= 4.5 mW, tt; stretch 3 mW) | 0.75 | - | - | met, stretch met |
| pd_current, pd i_ua (<= 10 uA, ff_hot) | - | - | 5.44 | met |
| sar_spare, sarq spare_ns (>= 1 ns, ss_cold) | - | 2.59 | - | met |
| comp_offset_sigma (<= 5 mV, 30 samples, tt, 1.08 V; the comparator on the cdac) | 3.82 | - | - | met |
| ota_pm (>= 55 deg) | 88.6 | 94.5 | 86.6 | met |
| ota_cm_pm (>= 45 deg) | 81.6 | 81.7 | 80.1 | met |
| bias_startup_time, bias_start t_us (<= 1 us) | 0.102 | 0.142 | 0.123 | met |
| bias_started, bias_start i_ua (>= 1 uA) | 32.1 | 19.4 | 54.9 | met |
| sndr_model, model_agreement | - | - | - | the model's loop core is built (model/), its bench not yet |
| logic_bench, logic_reset_known (Icarus, RTL and gates) | 0, 0 | - | - | met |
| logic_setup_slack, logic_hold_slack, logic_route_clean | - | - | - | not built (no flow script yet) |
| project: vl_peak_dc (<= 300 mV), loop_release (= cycle 21) | 104, 68, 71; 21 | 62, 88, 68; 21 | 113, 75, 118; 21 | met |
| project: vl_peak_sine (<= 300 mV), sine_record_after_valid (>= 37) | 129; 49 | - | - | met |
| project: ota_sat_margin (>= 50 mV) | 176.5 | 84.6 | 77.0 | met |
| project: ota_a0 (>= 50 dB), ota_gain_at_vl_peak (>= 85 %) | 52.2; 97.8 | 53.7; 98.5 | **48.3**; 91.5 | ota_a0 open at ff_hot (signoff/pending) |
| project: bias_startup_off, i_start_pct (<= 1 %) | 0.0003 | 0.000001 | 0.038 | met |
| project: rdac_unit_sigma (<= 0.05 %, 30 samples, tt) | 0.037 | - | - | met |
| project: rdac_skew (<= 100 ps), rdac_step_error (<= 1 fC) | 28.5; 0.27 | 76.5; 0.38 | 24.6; 0.21 | met |
| project: top_settle (<= 4 mV) | 0.002 | 0.106 | 0.003 | met |
| project: overload_recovery (<= 16 cycles, ss_cold) | - | 5 | - | met |
| project: power_up_no_overload (<= 7), power_up_settled (<= 1 % FS), tt | 0; 0.00 | - | - | met |
| project: sar_codes, sar_complete (0), sar_cmp_setup (>= 112 ps), ss_cold | - | 0, 0; 495 | - | met |

SNDR against input frequency on transistors, outside CI (`make sine-sweep`, commit df78012, the
design of e2ef7ca, the schematic, noiseless; doc/sine_sweep.md): 66.7-72.9 dB at tt over the band,
69.4 dB (234 kHz) and 68.8 dB (547 kHz) at ss_cold, 74.4 dB at ff_hot. The loop is centred on its
slow corner (doc/failures/loop-slow-corner.md).

Run times of that CI verification and the cost of a cycle (wall time with 8 runs side by side;
`scripts/bench_times.py`, which CI prints). Nothing else ran on the machine. The same runs took
about twice as long in the CI verification of commit c881266 (88 minutes, two sarq runs beside it)
with 4 % fewer Newton iterations (loop_dc at tt, 0 FS: 476,071 against 494,318), so the machine's
own speed moved by about two between those runs (doc/failures/ci-time.md):

| bench | runs | wall time each | cost a cycle |
|---|---|---|---|
| loop_dc (288 cycles + power-down) | 9 | 16.8-18.4 minutes | 3.4-3.8 s |
| loop_sine (560 cycles) | 1 | 33.3 minutes | 3.5 s |
| power (kit-cell logic, 80 cycles) | 1 | 23.4 minutes | 16.5 s |
| sarq (kit-cell logic, 81 conversions, ss_cold) | 1 | 19.0 minutes | 13.3 s |
| pd (kit-cell logic, 2.2 us; the step bound off in power-down) | 1 | 10.3 minutes | 7.0 s |
| overload (140 cycles), power_up (10 us ramp + 82 cycles; the step bound off through the ramp) | 1 each | 8.7; 7.7 minutes | 3.6 s (overload) |
| comp_offset (30 samples, the comparator on the cdac, 8 cycles each) | 30 | 0.2-0.4 minutes | - |
| rdac_step, top_settle, ota_loop, bias_start, the fault | - | 0.0-1.8 minutes | - |

signoff starts the lock's rows first, longest first: four loop_dc runs, loop_sine, power, pd and
sarq at once, the other five loop_dc runs as pd and the first four end (10-17 minutes in).
comp_offset's samples ran from minute 19 to 25, overload and power_up from 25 to 34, and the
second loop_dc runs ended at 34-35: two loop_dc runs in a row on one core set CI's length
(signoff/pending, ci_time).

## Use

Two commands do all on a fresh machine:

    make sim     # the main job: the whole modulator on transistors at typical (loop_sine and loop_dc
                 # at +0.5 FS side by side); figures printed, build/sim/spectrum_tt.png, dc_codes.png
    make test    # what CI runs (.ci/run): builds from source, pytest, signoff run, signoff/pending

Both install the Python packages that the project imports first (`make deps`, requirements.txt).
Until the model's bench exists, `make sim` prints every figure and then exits with status 1: its
loop_dc run reports the locked model_agreement row as not measured (signoff/pending).
`make tables` regenerates the gm/ID and delay tables; `make logic` builds the two views of the SAR
logic (Icarus for d_cosim, a yosys netlist of kit cells); `make logic-sta` times the netlist with
its constraints (rtl/sar_ctrl.sdc) at the kit's slow and fast Liberty in OpenSTA
(doc/logic_timing.md). Runs outside CI, each recorded in `doc/`:
`make sine-sweep` (loop_sine at tt over the band and at ss_cold and ff_hot; doc/sine_sweep.md),
`make dc-sweep` (loop_dc at tt at 18 inputs; doc/dc_sweep.md) and `make crossed` (each block's
short bench at six crossed corners; doc/crossed_corners.md). `python3 -m model.loop_sine` runs the
loop model at the three corners. `scripts/bench_times.py` prints each bench's wall time and its
cost a cycle (CI prints it).

**signoff is a required tool.** The project's sign-off is `signoff run signoff/ctdsm.toml`
(installed on the machine; `signoff help`). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Layout of the repository

| path | what |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block; `ctdsm.spice` is the top level |
| `rtl/sar_ctrl.sv`, `rtl/sar_ctrl.sdc` | the asynchronous SAR and wake-up logic and its timing constraints |
| `benches/` | plain ngspice decks, one a bench |
| `ctdsm/` | measurement code of the benches (code to volts, edges, windows, run lengths, windowed SNDR) |
| `model/` | the loop model: filter from R and C, OTA, RDAC units, beta, quantizer, exact integration |
| `tests/` | pytest tests of the measurement code, the scripts and the model; `tests/logic/` the logic's Icarus bench |
| `scripts/` | table generator, logic netlist writer, the sarq plan generator, bench times, DC and sine sweeps, plots |
| `tables/` | gm/ID and delay tables (generated by scripts/gmid_tables.py) |
| `signoff/` | `ctdsm.toml` (cells, benches, faults), `ctdsm.limits.toml` (the locked limits), `sarq_core.limits.toml` (the locked kind, kit and corners of the drawn SAR core, not yet included: the core is not drawn), `pending` |
| `doc/` | blocks and ports, headroom, the design review table (`design_review.rst`), crossed corners, results, datasheet, failure notes |
