# Design review table

Each finding of the design review of the plan (R1-R7, the review of the architecture's first
draft) and each case of the second review of the plan (S1-S3, read from the plan and the
specification, nothing simulated), with the test or run that guards it and its state at the last
CI run. "Passes" means the guard's row passed in the CI run named in the README's results table;
schematic figures throughout.

| finding | guard | state |
|---|---|---|
| R1 filter carried the signal; CDAC had no room for the comparator | all top-plate capacitance samples VIN (design/cdac.spice); `loop_sine` and `loop_dc` print `vl_peak_mv`, rows `vl_peak_sine`, `vl_peak_dc` (<= 300 mV, the OTA's linear range); beta measured by `cdac_step` | see README |
| R2 loop released before its bias was up | `bias_start` loads the bias with the OTA (`t_us`, rows `bias_startup_time`, `bias_started`); `loop_dc` prints `release_cycle`, row `loop_release` (= 21) | see README |
| R3 sine and power records included the wake-up | record-window code `ctdsm.measure.first_valid_cycle` and `ctdsm.loop_figures` with unit tests (a VALID trace with a known edge); `loop_sine` prints `first_cycle`, row `sine_record_after_valid`; `power` averages cycles 49-112 | see README |
| R4 a running clock drew the power-down budget | kit clock gate on CLK (design/ctdsm.spice); `pd` keeps CLK at 40 MHz into power-down and averages 1.2 us with the synthesised logic on transistors, row `pd_current` | see README |
| R5 mid-rail common modes did not fit 1.08 V at -40 C | doc/headroom.md from `make tables`; input common mode 0.30 V, PMOS inputs; `ota_loop` prints `sat_margin_mv`, row `ota_sat_margin` (>= 50 mV) | see README |
| R6 start-up row could not be measured as drafted | `bias_start` times each case from PD release and from VDD reaching its value, prints nothing for a missing crossing, prints `i_start_pct`, row `bias_startup_off` (<= 1 %) | see README |
| R7 RDAC unit missed its sigma, delay and simulation | units of four series rppd pieces (design/rdac.spice); `rdac_unit` prints the unit's fixed-seed Monte Carlo error and its current delay, row `rdac_unit_sigma` (<= 0.05 %, 30 samples) | see README |
| S1 no bench checked a code converted by the real SAR logic | `sarq` runs the CDAC, the comparator and the synthesised logic on transistors through a plan of both sides of every threshold (scripts/sarq_plan.py); rows `sar_codes` (no wrong code) and `sar_complete` at every corner | see README |
| S2 sar_spare measured with logic that was not placed or routed | not built yet: `sarq` uses the yosys netlist without wires; the routed netlist of the logic flow with its extracted wiring belongs in `sarq` once the flow exists | pending (`sarq_routed_logic`) |
| S3 no reset when the supply rises with PD low | see the port table in README: PD must be high while VDD rises; not yet simulated | pending (`power_up_with_pd_low`) |
