# cdac: ideal wiring capacitors inside the cell, and an offset bench on a replica load

**Seen.** Design review P2. `design/cdac.spice` held two ideal capacitors, CwTOPP and CwTOPN (the
estimated top-plate wiring, 10 fF a side), inside a listed cell. LVS of a drawn cdac refuses them,
because the layout has no such device. `comp_offset` took the cdac's top-plate switches and
sequencing cells, but loaded the comparator with a replica cap_cmim of C_top less the comparator's
input (461 fF) plus 10 fF a side. Once the core is drawn, the offset row would still be judged on
the replica and not on the extracted top plate.

**Cause.** The wiring estimate was placed with the net it belongs to, in the cell, where only drawn
devices may stand. The offset bench left the cdac's bottom plates out to save run time.

**Fix.** The two capacitors now stand in the level above. They are in `ctdsm_sarq`
(design/ctdsm.spice), with the other wire loads that are estimates until the core is drawn, and in
`cdac_step` and `top_settle`, the two benches that place the cdac directly. Every deck sees the same
top-plate load as before. C_EF is not changed, because it is re-set from the extracted C_top once
the core is drawn.

`comp_offset` now places the cdac itself, with the estimated 10 fF of wiring a side in the deck. The
cdac is driven as in `sarq`. TRK comes from the clock through kit cells, SU/SD are held low, the
code before is 8 from kit tie cells, V_L is VREF/2 behind 1 kOhm, and VREF comes from a source
behind 20 Ohm with 2 pF at the pin. CMPCK = BPD and CLK, as sar_ctrl raises it for the first
decision, so each cycle makes one decision on the top plates after every bottom plate has been
switched. Code 8 steps the comparator's input by -C_e VREF / C_top = -16.08 mV (design). The ramp is
therefore centred 16 mV up, and offset_mv has that design step taken out, so that zero still means a
decision at the designed threshold. A 5 mV source in series with the comparator's INP moved the
nominal offset_mv by +5.000 mV, which confirms the sign and the scale of the figure (hand-run copy
of the deck, tt, 1.08 V, 2026-12-21, schematic).

## Results

All figures are from the schematic, `signoff sim` on 2026-12-21. The "before" runs are of commit
56ec2c3.

| bench, corner | before | after |
|---|---|---|
| cdac_step, tt | beta 1.5136, su2n_mv -84.872 | beta 1.5136, su2n_mv -84.872 |
| cdac_step, ss_cold | beta 1.5037, su2n_mv -85.204 | beta 1.5037, su2n_mv -85.204 |
| cdac_step, ff_hot | beta 1.5265, su2n_mv -84.438 | beta 1.5265, su2n_mv -84.438 |
| top_settle, ss_cold | err_mv 0.1061 | err_mv 0.1061 |
| comp_offset, tt, 1.08 V, 30 samples | sigma 3.40 mV, mean -0.27 mV | sigma 3.82 mV, mean -1.88 mV |
| comp_offset, tt, 1.08 V, no mismatch | -0.25 mV | -0.58 mV |

The row's limit is 5 mV. A sample's mismatch draws do not carry over from the replica deck to the
cdac deck, because the cdac's devices take their own draws from the same seed. The two sets of 30
are therefore independent, and their sigmas differ by about one standard error of a 30-sample sigma
(13 %, 0.45 mV). With equal steps of 0.5 mV the offset without mismatch moves from -0.25 to -0.83
mV. The comparator now decides on top plates that are still settling from the bottom-plate moves
(below), at a common mode of about 0.37 V instead of 0.30 V.

## Run time

The row runs 30 samples at tt, so the cost of one sample counts thirty times in CI. Most points of a
cycle fall on its edges: about 125 in the 1.5 ns after CLK rises (the cdac's sequence, CMPCK and the
decision) and 85 in the 1 ns after it falls (track starts), out of 234. The number of cycles
therefore sets the cost. The cycle's length and the step bound together change it by 11 %. The
cdac's SAR switches do not move, since SU/SD are tied low.

| deck (no mismatch, tt, 1.08 V, one thread, hand-run copies) | iterations | time points |
|---|---|---|
| replica, 61 cycles of 20 ns, 100 ps bound (before) | 97,239 | 29,068 |
| cdac, 61 cycles of 10 ns, 100 ps bound | 85,636 | 23,522 |
| cdac, 61 cycles of 6.5 ns, no bound | 76,020 | 20,149 |
| cdac, 31 cycles of 6.5 ns, no bound, 1 mV steps (after) | 38,376 | 10,166 |

An iteration of the cdac deck costs about 3.4 times one of the replica deck, which needs 2.5 times
as many iterations. With two cores and a load average of about 4 on the machine's 8 cores, the
30-sample runs took 13.4 minutes before and 14.0 minutes after (51 s and 55 s of one core a sample).
With a load average of 14 to 16 they took 15.3 and 19.0 minutes (58 s and 74 s a sample). A reltol
of 1e-3 cut the iterations by 2.4 times but moved the offset without mismatch by a whole 0.5 mV
step, so the deck keeps the project's 1e-4.

Steps of 1 mV round each sample's offset by up to 0.5 mV, 0.29 mV rms. In quadrature with a sigma of
3.8 mV that adds 0.01 mV, far below the statistical error of 30 samples and the 1.2 mV left to the
limit. The same 30 samples were run again by hand at the settings of the old deck (0.5 mV steps, 61
cycles of 10 ns, 100 ps bound, 85,500 iterations a sample). They gave a sigma of 3.90 mV and a mean
of -1.92 mV. In 27 samples the two runs differ by the rounding alone (0.25 mV). In the other three
they differ by 0.75 mV, because the decision at one ramp point lies within the simulator's tolerance
of the threshold. In one of these (sample 7, at +12 mV) the 1 mV deck's OUTP rose to 0.73 V and fell
back.

No bound is set on the time step. CMPCK rises and the latch regenerates among the cdac's own edges,
where the steps were 10-20 ps (60 ps at the most) in the run without mismatch, well below the
latch's time constant. The same deck with a 100 ps bound gave the same offset for sample 7.

## What remains

At CMPCK's rise the C_ESW bottom plates have not settled. In a hand-run copy of the deck without
mismatch, with the bottom plates written out (tt, 1.08 V, 2026-12-21, schematic), bits 3 to 1 of
C_ESW stood at about 0.83 V on their way from VSS to VREF (1.0 V) when CMPCK crossed VDD/2, and
TOPP - TOPN was about 5 mV short of the level it reached 0.4 ns later, against a code-8 step of 16
mV. The part still moving scales with the C_ESW step, (15 - 2 D[n-1]) C_e, so with codes far from 8
the first decision sees more of it. This bench and `sarq` use code 8 only.
