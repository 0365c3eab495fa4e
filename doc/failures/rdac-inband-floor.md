# A flat in-band floor from the RDAC's switching (loop_sine 55.3 dB at tt)

Seen (schematic, commit f7bd7e1 with a 50 ps step bound): `loop_sine` at tt finished at 55.3 dB
against 64. The 512-point spectrum had a flat floor at about -67 dBc a bin over the band (bins
1-16) that rose 12 dB an octave only above bin 16, harmonics at the floor, codes 2-13 in use: about
350 uV rms in band of an error at the loop's input that the loop does not shape. The same deck at
reltol 3e-4 gave 53.6 dB with the same floor, so it is not the tolerance. Every SNDR in this note
is the old unwindowed estimator's figure.

Localized (diagnostic copies, 48 + 256 cycles; the design review's table T2): an ideal RDAC gave
69.1 dB against 58.8 dB, identical ideal edges on the RDAC's switch gates 65.4 dB, ideal rails or
linear unit resistors no change. The retiming latches' outputs crossed VDD/2 between 266 and 367
ps after the clock fell, the bit-3 latch drove its switch gates directly, and the group nodes
switched between 357 and 682 ps, rise and fall up to 130 ps apart.

Cause: a unit that switches late or early by dt leaves VREF dt / R_u at the virtual ground (0.53 fC
for 100 ps). Where every unit of both sides switches with the same edge in each direction, the
charge of a step is (q_rise - q_fall) (D[n] - D[n-1]): linear in the code, a small change of the
DAC pulse. The first cut's bits had different latches' loads, an extra inverter on the p side, and
bit 3 without a driver, so the charge of a step depended on which bits moved: an error in the
code, unshaped. A second term appeared once the drivers matched: every switching unit charges its
switch node (about 20 fF) from the DAC's rails, and the 20 Ohm rail switches turned the number of
units that switch into a common delay of every switch node (up to 23 ps).

Fix (design/rdac.spice): one driver slice for every bit (the bit and its complement from kit
inverters of one size; a complementary latch of two transmission gates into a weak cross-coupled
pair, open while CK is low; two identical switch-gate drivers), every driver loaded by eight unit
switches (dummy pairs fill the smaller bits), driver NMOS 4 um and PMOS 2 um so that switch nodes
rise and fall at the same instant, and rail switches of 2.5 Ohm in place of 20.

Shown by `rdac_step` (schematic, working tree of 2026-12-20; skew = spread of the switching
instants over groups, sides and directions; q_nl = largest step charge left after the best linear
fit to the codes):

| rdac | corner | skew_ps | q_nl_fc |
|---|---|---|---|
| first cut (commit f7bd7e1) | tt | 332 | 9.04 |
| matched slices, drivers P 4 / N 2 um, 20 Ohm rails | tt | 135 | 1.94 |
| the same with 5 Ohm rails | tt | 114 | 0.38 |
| 5 Ohm rails, drivers N 4 / P 2 um | tt | 29 | 0.54 |
| 5 Ohm rails, unit PMOS switch 3 um (worse, not kept) | tt | 78 | 2.68 |
| 2.5 Ohm rails, drivers P 4 / N 2 um | tt | 111 | 0.21 |
| **2.5 Ohm rails, drivers N 4 / P 2 um (kept)** | tt | 28.5 | 0.27 |
| the same | ss_cold | 76.7 | 0.38 |
| the same | ff_hot | 24.7 | 0.21 |

With the kept RDAC (and the bootstrapped top-plate switch and the mended OTA of the same working
tree), `loop_sine` at tt, run whole outside CI with the deck's reltol 1e-3 (`signoff sim`,
2026-12-20, schematic): **63.7 dB** against 64, from 55.3; in the CI verification of the same day
(reltol 2e-3, xtrtol 2) 62.3 dB. The in-band floor fell from about -67 to
-73...-82 dBc a bin; H2 -73.4, H3 -74.7 and H5 -70.1 dBc now take 2.5 dB (66.2 dB without them).
The row stays open in signoff/pending; the harmonics are the next thing to find. Their source is
not localized: no block was swapped for an ideal one on this working tree.
