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
| PD | in | power-down, high = off, asynchronous; gates CLK at the macro input. **PD must be high while VDD rises** and stay high until VDD is within 1.08-1.32 V: PD is the logic's only reset, and with PD low through the ramp the wake-up counter, VALID and the code register start at random (`power_up` ramps VDD over 10 us with PD high and releases PD once VDD is in range: the wake-up holds at tt; the same ramp with PD low has not been simulated to its end) |
| D3..D0 | out | code 0-15, changes at the CLK falling edge, read at the rising edge; 8 in power-down and through the loop reset. V(D) = (2D - 15)/15 x 0.4 V |
| VALID | out | low in power-down and through wake-up; high from cycle 37 after PD falls |
| VDD, VSS | supply | 1.08-1.32 V, one supply for analog and logic |

Common modes, every block's ports and the cycle: `doc/blocks.md`. Top level: `design/ctdsm.spice` (included by
the benches). Headroom choices: `doc/headroom.md`. Design review guards: `doc/design_review.rst`.

## Results

All figures below are **schematic** (every block as transistors, no layout drawn), from the CI run of
2026-12-19 (`.ci/run` on a clean clone, commit 3da4f6b, ngspice 45, `signoff run`), unless a line says
otherwise. The full table of every run is `doc/results.md` (generated from that run's
spec/values.csv). Rows still open, with their reasons: `signoff/pending`.

| row (limit) | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|
| dc_tracking, loop_dc err_pct (<= 1 % FS; inputs -0.5, 0, +0.5 FS; the values of the finished runs come from their post.log) | 0.23, **no value**, 0.23 | **no value**, 0.05, 0.18 | 0.23, 0.00, 0.23 | open: two of nine runs stopped (doc/failures/loop-timestep.md) |
| dc_no_fs_run, loop_dc fs_run (<= 7 cycles) | 0, **no value**, 0 | **no value**, 0, 0 | 0, 0, 0 | open: same two runs |
| wakeup_settled, loop_dc wake_err_pct (<= 1 % FS) | 0.05, **no value**, 0.00 | **no value**, 0.05, 0.05 | 0.05, 0.00, 0.05 | open: same two runs |
| wakeup_no_overload, loop_dc wake_fs_run (<= 7 cycles) | 1, **no value**, 1 | **no value**, 0, 1 | 2, 0, 1 | open: same two runs |
| sndr_transistors_tt, loop_sine sndr_db (>= 64 dB, tt) | **no value** | - | - | open: the run stopped at 10.78 us, cycle 428 of 560 (doc/failures/loop-timestep.md) |
| power_tt, power p_mw (<= 4.5 mW, tt) | **no value** | - | - | open: the run stopped at 1.09 us (doc/failures/power-timestep.md) |
| pd_current, pd i_ua (<= 10 uA, ff_hot) | - | - | 5.16 | met |
| sar_spare, sarq spare_ns (>= 1 ns, ss_cold) | - | **no value** | (8.33 at ff_hot, not a row) | open: the run stopped at 0.31 us |
| comp_offset_sigma (<= 5 mV, 30 samples, tt, 1.08 V) | 3.47 | - | - | met |
| ota_pm (>= 55 deg) | 103.2 | 107.6 | 101.9 | met |
| ota_cm_pm (>= 45 deg) | 84.9 | 85.1 | 82.9 | met |
| bias_startup_time, bias_start t_us (<= 1 us) | 0.061 | 0.085 | 0.077 | met |
| bias_started, bias_start i_ua (>= 1 uA) | 32.8 | 20.2 | 55.3 | met |
| sndr_model, model_agreement | - | - | - | not built (the model is a later stage) |
| logic_bench, logic_reset_known (Icarus, RTL and gates) | 0, 0 | - | - | met |
| logic_setup_slack, logic_hold_slack, logic_route_clean | - | - | - | not built (no flow script yet) |
| project: ota_sat_margin (>= 50 mV) | 159 | 86 | 56 | met |
| project: bias_startup_off, i_start_pct (<= 1 %) | 0.0003 | 0.000001 | 0.038 | met |
| project: rdac_unit_sigma (<= 0.05 %, 30 samples, tt) | 0.037 | - | - | met |
| project: loop_release (= cycle 21), vl_peak_dc (<= 300 mV) | 21; 47, **no value**, 44 | 21; **no value**, 54, 48 | 21; 93, 55, 104 | open: same two loop_dc runs |
| project: sar_codes, sar_complete (no wrong or unfinished code) | **no value** | **no value** | 0 wrong of 30, 0 unfinished (spare 8.33 ns) | open: the tt and ss_cold runs stopped |
| project: vl_peak_sine, sine_record_after_valid | **no value** | - | - | open: the loop_sine run stopped |

Run times in that CI run (8 cores, 12 benches side by side): each 288-cycle loop_dc run 62-67
minutes of wall time (about 45 minutes of one core), the 560-cycle loop_sine ran 83 minutes before it stopped at cycle 428, the whole
`signoff run` took 82 minutes. The plan was 6 minutes for a 288-cycle run: doc/failures/loop-sim-speed.md
says what it takes and why.

## Use

Two commands do all on a fresh machine:

    make sim     # the main job: the whole modulator on transistors at typical (loop_sine and loop_dc)
    make test    # what CI runs (.ci/run): builds from source, pytest, signoff run, signoff/pending

`make tables` regenerates the gm/ID and delay tables; `make logic` builds the two views of the SAR
logic (Icarus for d_cosim, a yosys netlist of kit cells).

**signoff is a required tool.** The project's sign-off is `signoff run signoff/ctdsm.toml`
(installed on the machine; `signoff help`). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Layout of the repository

| path | what |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block; `ctdsm.spice` is the top level |
| `rtl/sar_ctrl.sv` | the asynchronous SAR and wake-up logic |
| `benches/` | plain ngspice decks, one a bench |
| `ctdsm/` | measurement code of the benches (code to volts, edges, windows, run lengths, FFT) |
| `tests/` | pytest tests of the measurement code; `tests/logic/` the logic's Icarus bench |
| `scripts/` | table generator, logic netlist writer, the sarq plan generator |
| `tables/` | gm/ID and delay tables (generated by scripts/gmid_tables.py) |
| `signoff/` | `ctdsm.toml` (cells, benches, faults), `ctdsm.limits.toml` (the locked limits), `pending` |
| `doc/` | blocks and ports, headroom, review table, failure notes |
