Design review table
===================

One row block per finding of the project's reviews, with the failing case, its severity, the fix
(or the reason for none) and the test or run that guards it:

* **R1-R7**: the review of the architecture plan's first draft, before any circuit existed (three
  readings, each hunting one kind of failure: ordinary operation; limits, errors and mode changes;
  budgets). Each is fixed in the architecture; none eased a requirement.
* **T1, T2, F1-F3**: the review of the first cut (schematic, commit f7bd7e1): the landed netlists,
  benches and results at the worst corners and their crossings, short decks, ``.ac`` and ``.noise``
  runs of the filter, and the loop transients at tt in pieces of 0.3-1.12 us.
* **S1-S3**: the second review of the plan, read from the plan and the specification (nothing
  simulated).
* **L1**: found after the reviews, in the loop's diagnostic runs of 2026-12-20 (schematic, tt):
  copies of ``loop_sine`` with one block made ideal, and a ``loop_dc`` copy with the cdac's bottom
  plates saved.
* **P1-P6**: the review of the landed design (commit 65afd58): its netlists and logic read, loop
  decks run at every corner and outside the configuration, the codes of ``loop_sine`` read with
  other estimators. P1, P2, P3, P5 and P6 are mended (the guards of P1 and P2 wait for the logic's
  flow and the drawn core, P6's row in CI, ``sndr_model`` at every corner, for the model's bench);
  P4 is not yet. Each open guard stands in ``signoff/pending``.
* **Q1-Q4**: the review of the re-centred loop (commit 75be79f), with short decks of the CDAC's
  drivers and gates at three corners. Q4's datasheet part is mended; Q1-Q3 and Q4's model part are
  not, and stand in ``signoff/pending``.

Severity: *fails a row* (a row of the specification or of the project would fail), *no figure* (a
row gives no value, so nothing can be signed off), *loses margin* (a row passes with less margin
than planned, or is at risk at a corner not yet run), *unguarded* (no bench reached the case).

Figures quoted below are from the review named in each row (schematic). Rows still open, with their
reasons and best figures, are in ``signoff/pending``; the figures of the last CI run are in the
README's results table and ``doc/results.md``. Every guard named below that is a row stands in
``signoff/ctdsm.toml`` and ran in the CI verification of 2026-12-21 (commit 1a432cc), but for the
model's (``sndr_model``, its bench not built), ``make dc-sweep`` (run outside CI, all 18 inputs, on
the circuit of commit 617f087) and ``make sine-sweep`` (run outside CI, commit b6d98fc).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Guard
   * - R1 the filter carried the signal; the CDAC had no room for the comparator
     - The draft sampled VIN with gain 1 and V_L on C_S (a = 0.72): V_L about 0.97 u, +-0.45 V at
       -3 dBFS, beyond the OTA's +-0.35 V at 1.08 V; the comparator's 35-65 fF left every SAB value
       1.3-1.8x off.
     - fails a row (SNDR)
     - All top-plate capacitance samples VIN, V_L goes on C_S only (``design/cdac.spice``): V_L
       carries only shaped error, STF(DC) = 1, the comparator's capacitance is part of beta.
     - ``loop_sine`` and ``loop_dc`` print ``vl_peak_mv``, rows ``vl_peak_sine`` and ``vl_peak_dc``
       (<= 300 mV); ``cdac_step`` measures beta.
   * - R2 the loop was released before its bias was up
     - ss_cold: the bias may take 1 us (cycle 40), the loop left reset at cycle 33, inside the DC
       mean and the wake-up window: 7 cycles at 0.5 FS error cost 1.4 % FS.
     - fails a row (``dc_tracking``, ``wakeup_settled``)
     - Bias within 5 % by 0.4 us loaded by the OTA, OTA common mode settled by 0.5 us, release after
       cycle 20, VALID after cycle 36 (``rtl/sar_ctrl.sv``).
     - ``bias_start`` loads the bias with the OTA, rows ``bias_startup_time``, ``bias_started``;
       ``loop_dc`` prints ``release_cycle``, row ``loop_release`` (= 21) at every corner.
   * - R3 the sine and power records included the wake-up
     - ``loop_sine`` skipped 32 cycles, exactly the hold: a 10-cycle settling tail of 0.01 FS in a
       512-point record limits SNDR to about 54 dB; ``power`` averaged over the hold.
     - fails a row (``sndr_transistors_tt``, ``power_tt`` measured wrong)
     - Records start after VALID: 48 + 512 cycles for ``loop_sine``, 48 + 64 for ``power``.
     - ``ctdsm.measure.first_valid_cycle`` and ``ctdsm.loop_figures`` with unit tests (a VALID trace
       with a known edge); ``loop_sine`` prints ``first_cycle``, row ``sine_record_after_valid``;
       ``power`` averages cycles 49-112 and prints ``first_cycle``.
   * - R4 a running clock drew the power-down budget
     - ff_hot: CLK kept clocking the wake-up counter, the VALID and reset flops and the RDAC latches,
       about 1 uA per flop at 40 MHz: 12-15 uA against 10 uA before leakage.
     - fails a row (``pd_current``)
     - A kit clock-gate cell on CLK at the macro input, closed while PD is high
       (``design/ctdsm.spice``); power-down budget 5 uA, leakage only.
     - ``pd`` keeps CLK at 40 MHz through power-down entry, averages 1.2 us, runs the synthesised
       logic on transistors; row ``pd_current``.
   * - R5 mid-rail common modes did not fit 1.08 V at -40 C
     - ss_cold: sg13_lv thresholds near 0.6 V; an OTA input near 0.55 V leaves a tailed pair about
       0.1 V for its tail; a transmission gate at 0.6 V does not conduct; the comparator starves.
     - fails a row (every row at ss_cold)
     - gm/ID tables at ss_cold first; input common mode 0.30 V and PMOS inputs
       (``doc/headroom.md``); gate-boosted switches where the tables ask.
     - ``make tables`` and ``doc/headroom.md``; ``ota_loop`` prints ``sat_margin_mv``, row
       ``ota_sat_margin`` (>= 50 mV) at every corner.
   * - R6 the start-up row could not be measured as drafted
     - Timed from the start of a 10 us ramp no design meets 1 us; timed from its end a ``WHEN``
       measure may find no crossing and keep a stale value; a start-up device that never turns off
       passes.
     - no figure (or a wrong one)
     - Time from VDD reaching its value (0 when already within 5 %), fail on a missing measure,
       print the start-up device's final current.
     - ``bias_start`` prints all three; rows ``bias_startup_time`` and ``bias_startup_off``
       (<= 1 % of the bias current).
   * - R7 the RDAC unit missed its sigma, its delay and its simulation
     - 187.5 kOhm in 900 um2 gives 0.059 %, not 0.05 %; about 120 fF delays the unit current by
       3.8 ns (0.15-0.17 Ts), beyond the draft's 0.1 Ts; one rppd instance shows the loop no delay.
     - fails a row (SNDR on the model)
     - Units of about 1200 um2 (W 1.3 um, L 930 um), each of four series pieces
       (``design/rdac.spice``); the loop designed for 0.67 Ts of excess delay (k1 1.73, k2 0.78,
       beta 0.98); the noise sum redone.
     - ``rdac_unit``: a fixed-seed Monte Carlo of the unit and its current delay, row
       ``rdac_unit_sigma`` (<= 0.05 %); the model is to simulate the unit for its delay (the model
       is not built yet).
   * - T1 the loop transient does not finish
     - ``loop_dc`` at tt, 0 FS stopped at 4.576 us with 'timestep too small' on every machine; in CI
       2 of 9 ``loop_dc`` runs, ``loop_sine`` (cycle 428 of 560), ``power`` and ``sarq`` (tt,
       ss_cold) stopped the same way.
     - no figure (the binding loop rows)
     - A 50 ps maximum time step in every long deck: a step of 200 ps or more into the latch's
       regeneration (time constant about 20 ps) let ngspice 45's Newton iterate diverge
       (``doc/failures/loop-timestep.md``); the benches' supply network damped at its one place,
       ``benches/include/supply_net.spice`` (``doc/failures/power-timestep.md``).
     - The 50 ps step bound in every long deck; every CI run finishes; ``make dc-sweep`` (``loop_dc``
       at tt at 18 inputs, -0.85 to +0.85 FS, recorded in ``doc/dc_sweep.md``: 18 of 18 finished).
   * - T2 the SNDR on transistors misses: a flat, unshaped floor in band
     - ``loop_sine`` at tt with the 50 ps bound: 55.3 dB against 64 (the old unwindowed estimator,
       P5); a flat in-band floor near -67 dBc a bin, read then as the RDAC's dynamic error (P5 shows
       most of it was the estimator's leakage): the switch gates cross 266-367 ps after the gated
       clock falls, rise and fall differ by up to 130 ps, so each code change injects a code- and
       direction-dependent charge.
     - fails a row (``sndr_transistors_tt``)
     - Every RDAC unit switches with the same edge at the same instant in both directions: one
       driver slice a bit (a complementary latch into two identical switch-gate drivers, each loaded
       by eight unit switches, dummies filling the small bits), drivers sized so that switch nodes
       rise and fall together, rail switches of 2.5 Ohm (``doc/failures/rdac-inband-floor.md``):
       skew 332 -> 28.5 ps, nonlinear step charge 9.0 -> 0.27 fC at tt.
     - Bench ``rdac_step``, rows ``rdac_skew`` and ``rdac_step_error``; row
       ``sndr_transistors_tt`` in CI.
   * - F1 the top-plate sampling switch is weak at the top of the input range
     - ss_cold: the NMOS switch with its gate at VDD is 11.2 kOhm at VIN 0.50 V (tau 4.2 ns); after
       11 ns of track a 0.25 V step (overload recovery) leaves 143 mV. No bench reached it.
     - loses margin (overload recovery at ss_cold at risk)
     - The designer's choice among a bootstrapped switch, a lower input common mode and a
       complementary gate.
     - Bench ``top_settle`` (row ``top_settle``: the top-plate error after the largest D[n-1] step
       at both ends of the input range, every corner); bench ``overload`` (row
       ``overload_recovery``).
   * - F2 the OTA's gain falls at the hot corners, and the resonator's Q with it
     - ``a0_db`` 48.5 dB at tt, 43.9 dB at ff_hot; at ff_hot the filter's gain is x0.35 at V_L =
       +-0.3 V, so the ``vl_peak`` rows pass where the OTA has lost 65 % of its gain; about 3.6 dB
       of SQNR lost at ff_hot; 47.4 mV of saturation margin at sf, 1.08 V, 125 C.
     - loses margin
     - More stage-1 gain, a wider feed-forward pair and tail; the bound on V_L set from the gain
       that the loop needs.
     - ``ota_loop`` rows ``ota_a0`` and ``ota_gain_at_vl_peak`` at every corner; the crossed-corner
       table ``doc/crossed_corners.md``.
   * - F3 the noise budget at ss_cold is thin
     - An outside estimate: quantization noise near 104 uV at ss_cold, the filter's 27 uV and 55 uV
       of RDAC mismatch make about 121 uV against 126 uV.
     - loses margin (an estimate, not a shown failure)
     - None yet: nothing has failed; the budget is judged where the specification judges SNDR, on
       the model at the worst corner.
     - The project's model, with the filter from ``.ac`` and the noise from ``.noise`` at each
       corner, row ``sndr_model``: not built yet (``signoff/pending``).
   * - S1 no bench checked a code converted by the real SAR logic
     - The loop decks run the logic's RTL in d_cosim; a fault of the synthesised netlist (a
       glitching gated clock, a late CMP at the bit flops) would pass every block bench.
     - unguarded
     - ``sarq`` runs the CDAC, the comparator and the synthesised logic as kit cells on
       transistors, through a plan of both sides of every threshold (``scripts/sarq_plan.py``).
     - Rows ``sar_codes`` (no wrong code) and ``sar_complete`` at ss_cold in CI (tt and ff_hot run
       outside CI: a kit-cell run costs about 30 minutes of one core); ``sarq`` prints
       ``cmp_setup_ps``, the setup margin of CMP at the bit flops' pins (RDY, their clock, rises
       only 8-37 ps after OUTP at the d_cosim view's bridges; with the kit cells CMP leads RDY by
       74-101 ps and the gated clocks follow RDY by 149-271 ps), row ``sar_cmp_setup`` at ss_cold.
   * - S2 ``sar_spare`` measured with logic that was not placed or routed
     - ``sarq`` uses the yosys netlist without wires, buffers or placement; routed wiring adds delay
       to every decision of the SAR loop.
     - loses margin (unknown)
     - None yet: the logic's flow does not exist; the routed netlist with its extracted wiring
       belongs in ``sarq`` once it does.
     - ``signoff/pending`` row ``sarq_routed_logic``.
   * - S3 no reset when the supply rises with PD low
     - PD is the logic's only reset: with PD low while VDD rises, the wake-up counter, VALID, the
       loop reset and the code register start from whatever state the supply ramp leaves.
     - unguarded (a use outside the port table's rule)
     - No power-on reset in the macro: the port table says PD must be high while VDD rises and
       until VDD is within 1.08-1.32 V. The ramp with PD high is simulated.
     - Bench ``power_up``: VDD ramps from 0 over 10 us with PD high, PD released once VDD is within
       range, the loop run 100 cycles; rows ``power_up_no_overload`` and ``power_up_settled`` at tt.
       The same ramp with PD low, run once outside CI (the logic as kit cells, tt): VALID rose at
       VDD 0.62 V while the codes stayed 8 until about 0.83 V (README's port table).
   * - L1 the C_S bottom plates entered track at levels that depended on the code
     - At each CLK fall sar_ctrl's reset of SU/SD raced the cdac's RS: a group moved to VSS climbed
       to 0.55-0.69 V through its PMOS before RS opened it (a ``loop_dc`` copy at 0.25 FS, tt), and
       the levels carried decisions 1-3 but not the fourth. The charge that the bottom plates then
       took from V_L at the start of track, passed into the virtual ground through C2, was a
       function of the code that is not linear in it: an unshaped error at the loop's input.
     - loses margin (SNDR of the old unwindowed estimator, P5: 62.3 dB before, 63.9 after)
     - ``rtl/sar_ctrl.sv``: every SU/SD is reset once the code is stored and the comparator has
       reset (``clr``), so every SAR group is back at VREF before CLK falls
       (``doc/failures/cdac-track-kick.md``).
     - ``tests/logic/tb_sar_ctrl.sv`` checks every SU/SD low before CLK falls after four decisions
       (RTL and gates, CI); ``loop_sine``, row ``sndr_transistors_tt``.
   * - P1 the SAR logic cannot be timed by a stock flow as written
     - CMP against the gated RDY edge reads as a hold violation (0.05-0.33 ns) that a flow would
       repair by delaying CMP past the gated clock, so every code reads 0 while the slack rows pass;
       the pointer latches' gates and the resets are made from clocks.
     - no figure (the flow's slack rows), and a naive flow breaks the circuit
     - The RDY gates, the pointer latches and the CMP inverter are kit cells instantiated by name and
       kept by synthesis; the latches are gated by RDY alone. ``rtl/sar_ctrl.sdc`` times CMP against
       the RDY edge that it precedes and bounds the CLK to RDY crossings, CMPCK and TRK
       (``doc/failures/logic-timing-constraints.md``, ``doc/logic_timing.md``).
     - ``make logic-sta`` (OpenSTA at the kit's slow and fast Liberty, outside CI); the flow's slack
       rows with ``sarq`` on the routed netlist once the flow exists (``signoff/pending``,
       ``review_p1_logic_timing``).
   * - P2 the cdac cell is not ready to be drawn
     - ``design/cdac.spice`` holds ideal capacitors (the estimated top-plate wiring) inside a listed
       cell, which LVS refuses; C_EF is sized against 24.5 fF of estimates; ``comp_offset`` loads the
       comparator with a replica capacitor, not the cdac.
     - no figure (LVS of the drawn cdac); the offset row judged on a replica
     - The estimated wiring stands in ``ctdsm_sarq`` and in the benches that place the cdac;
       ``comp_offset`` loads the comparator with the cdac itself, driven as in ``sarq``
       (``doc/failures/cdac-ideal-caps.md``). C_EF is re-set from the extracted C_top once the
       core is drawn.
     - Row ``comp_offset_sigma`` on the cdac's load (CI); LVS of the drawn cdac and ``cdac_step`` on
       the extracted one wait for the drawn core (``signoff/pending``, ``layout_core``).
   * - P3 the ready detector fires before the latch has decided
     - Near a zero input RDY = nand(XP, XN) rises while XP and XN are both below VDD/2; the flops
       captured the right value only because the gated clock came 230-350 ps later. ``sarq`` checks
       no decision within 0.05 mV of a threshold.
     - loses margin (a faster gated clock or a slower CMP loses a SAR step)
     - RDY = xor(OUTP, OUTN), with a dummy xor2 for equal loads: it rises only once the outputs
       have parted (``doc/failures/comparator-ready-early.md``). It cost about 130 ps a decision;
       a buf_2 after the xor, which drives the logic's pins with a sharp edge, gave more back
       (sarq's spare at ss_cold 2.59 ns, against 1.49 with the xor alone).
     - ``sarq`` at ss_cold (CI): one threshold of each decision at +0.05, -0.05 and -0.5 mV with
       the codes checked (either adjacent code near a threshold), rows ``sar_codes`` and
       ``sar_cmp_setup`` over them.
   * - P4 the model-agreement row cannot fail at today's errors
     - The transistor DC errors are 0.23-0.29 % FS at every corner and input, so a model that
       predicts no error agrees within the locked 0.3 % FS.
     - unguarded (the locked row passes a wrong model)
     - None yet: the model takes beta and the DAC gain from block runs at each corner (the loop core
       of ``model/`` does, from ``cdac_step`` and ``rdac_unit``); a tighter project row on the DC
       sweep's gain and offset waits for the model's bench.
     - ``signoff/pending`` row ``review_p4_agreement_row``.
   * - P5 the in-band "floor" was the SNDR estimator's
     - ``ctdsm.measure.sndr_db`` took the record without a window. A noiseless loop's codes are not
       periodic in the record, so out-of-band quantization noise leaked into the band through the
       record's join as a flat floor: the codes of ``loop_sine`` at tt (commit 65afd58) read 63.94 dB
       from cycle 49 and 52.40-64.35 dB with the record moved one to seven cycles earlier.
     - fails a row (``sndr_transistors_tt`` judged by a figure that moves 11.5 dB in one cycle)
     - A periodic Hann window; the tone's three bins and DC's bins 0-1 named; each run of left-out
       bins filled at the density of up to two counted bins on each side (bins above the band
       included), which errs on the pessimistic side; ``loop_sine`` prints the spread over eight
       record starts (``doc/failures/sndr-estimator.md``). The same codes read 69.74-69.84 dB.
     - ``tests/test_measure.py``: a tone over shaped noise that is not periodic in the record, read
       within 0.5 dB at eight starts where a rectangular window misses by more than 3 dB; the fill's
       bias with the tone on bins 1-15; a factor of 2, a swapped sign, a short record and a tone off
       its bin; the committed codes of ``tests/cases/loop_sine_tt_65afd58`` move less than 0.3 dB.
       Row ``sndr_transistors_tt``; ``make sine-sweep`` (``doc/sine_sweep.md``).
   * - P6 the loop had no margin at its slow corner
     - Windowed, the noiseless transistor loop of commit 65afd58 read 65.29 dB at ss_cold (64.17-64.37
       in the review's run) against 69.74 at tt: the wcs resistors and capacitors slow every time
       constant about 1.2 times, and ``sndr_model`` adds noise and mismatch at the worst corner.
     - fails a row (``sndr_model`` at ss_cold)
     - The model's loop core (``model/``) built and set against the transistor runs at three corners;
       C1 2.46 pF and C2 2.32 pF (about x0.80) and the CDAC's beta 0.98 -> 1.52, chosen in the model
       so that ss_cold reads 70.6 dB on long records while ff_hot with its loop gain x1.15 stays
       stable (V_L peak 234 mV); on transistors ss_cold reads 76.61 and 69.72 dB on two tones
       (``make sine-sweep``, commit 56ec2c3, schematic, noiseless; the first attempt read 66.14 dB
       on one of them) (``doc/failures/loop-slow-corner.md``).
     - ``tests/test_model.py`` (the present loop: 67 dB or more at ss_cold, stable at ff_hot x1.15);
       ``make sine-sweep``: ``loop_sine`` on transistors at ss_cold (bins 3 and 7), ff_hot and tt
       over the band, outside CI (``doc/sine_sweep.md``); the model's ``sndr_model`` at every corner
       in CI once the model's bench exists (``signoff/pending``).
   * - Q1 C_ESW's bottom plates lag the first decision
     - ``comp_offset``'s deck at tt, code 8 before: C_ESW bits 3-1 at 0.80-0.83 V of 1.0 V when
       CMPCK rises (0.91-0.93 V at ss_cold); the C_ESW drivers are three times weaker per farad than
       the SAR groups', and BPD is a fixed chain, not a replica of the slowest plate. About 40 mV on
       the MSB after D[n-1] = 0 or 15.
     - loses margin (the MSB has no redundancy; a faster CMPCK after routing brings the error back)
     - Not mended: C_ESW drivers sized to the SAR groups' drive per farad, or BPD from a replica of
       the slowest plate.
     - ``sarq`` conversions after D[n-1] = 0 and 15 with their codes checked; ``comp_offset`` with
       CMPCK through the logic's cells (``signoff/pending``, ``cdac_esw_settle``).
   * - Q2 the C_S bottom plates do not settle at ss_cold near V_L's common mode
     - ss, 1.08 V, -40 C, wcs: after 11 ns of track the SAR groups stand 9.2 mV (group 2) and
       19.3 mV (group 0) above V_L = 0.5 V; the bottom-plate transmission gates are near or below
       threshold there. About 4.4 mV referred to C_S, non-linear in V_L.
     - loses margin
     - Not mended: wider gates (no device under 1 um), checked at ss_cold.
     - ``top_settle`` at every corner with the bottom plates' residue beside the top plates'
       (``signoff/pending``, ``review_q2_bottom_plate_settle``).
   * - Q3 the SNDR's dependence on the logic's delay is not shown
     - ``sndr_logic_timing`` compares two single ``loop_sine`` records (68.92 against 72.23 dB at tt,
       bin 3); in the model one 512-point record spreads 72.5-75.2 dB over the tone's phase at tt.
     - unguarded (a finding drawn from one record of each design)
     - Not yet: four tone phases or more for each design before a cause is sought; then the ready's
       buffer changed alone, TRK's timing kept.
     - The record of those runs beside the pending row ``sndr_logic_timing``.
   * - Q4 the DC error is the source's, and the model must see it
     - The benches drive each input through 50 Ohm against R_IN = 5 kOhm: a gain error of 0.99 %,
       0.25 % FS at +-0.5 FS, nearly all of the measured DC error; a model without the source misses
       ``model_agreement`` at ff_hot.
     - fails a row (``model_agreement``)
     - The datasheet and README name the 50 Ohm source a side and the gain's fall of about
       R_S / 5 kOhm (mended). The model's input branch carrying the bench's source, and the input
       pins' current in power-down in the datasheet, are not built.
     - ``model_agreement`` at every corner and input once the model's bench exists
       (``signoff/pending``, ``review_q4_model_source``).
