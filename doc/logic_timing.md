# SAR logic timing

The SAR logic (`rtl/sar_ctrl.sv`) runs on two clocks. CLK, the gated 40 MHz clock, starts each
conversion and steps the wake-up counter. RDY, which the comparator raises once per decision,
steps the SAR pointer, and four gated copies of it store the three bits and the code. RDY is not
periodic: it rises as soon as the comparator has decided, and the logic answers each edge on
CMPCK, so the decisions form a loop through the logic, the comparator and the cdac. The
constraints in `rtl/sar_ctrl.sdc` describe that loop for OpenSTA and for the stock flow that will
place and route the logic.

## Named cells

The gating cells, the pointer latches and the CMP inverter are kit cells instantiated by name in
the RTL and kept by synthesis (`keep`), so that the constraints and the benches can name their
pins. The flow must keep them too (don't-touch), because the SDC names `latch_3/Q`.

| instance | kit cell | output | function |
|---|---|---|---|
| `latch_1`, `latch_2`, `latch_3` | sg13g2_dllr_1 | l1..l3, l1_n..l3_n | pointer, transparent while RDY is low, cleared by the SAR reset |
| `gate_b3` | sg13g2_and2_1 | ck_b3 | RDY and not l1: stores b3 |
| `gate_b2` | sg13g2_and3_1 | ck_b2 | RDY and l1 and not l2: stores b2 |
| `gate_b1` | sg13g2_and3_1 | ck_b1 | RDY and l2 and not l3: stores b1 |
| `gate_q` | sg13g2_and2_1 | ck_q | RDY and l3: stores the code |
| `cmp_inv` | sg13g2_inv_1 | cmp_n | CMP inverted for the SU flops (the sarq bench probes it) |

The latches are gated by RDY alone and take the SAR reset (CLK low or PD high) at their reset pin,
so no CLK path reaches a latch gate.

## Constraints

| item | constraint | reason |
|---|---|---|
| CLK | 25 ns clock | the sample clock |
| RDY | clock with the loop's shortest high and low times | every path from one decision to the next meets the fastest loop |
| clocks | propagated | the gated RDY clocks are single gates whose delay the CMP check needs |
| derates | 0.95 early, 1.05 late, cells and nets | on-chip variation |
| CMP | input against RDY, at least `cmp_lead` before it, at least `cmp_hold` after it | CMP settles before RDY rises and holds until the comparator resets |
| CMP to the bit and code flops | multicycle 0 for setup, -1 for hold | CMP is stored by the RDY edge that it precedes |
| CLK to RDY | maximum delay `first_decision` without clock latency, no hold check | the SAR reset and RSTL must be released before the first decision |
| CMPCK | maximum delay 1 ns from every input and register | the comparator clock steps the loop |
| `latch_3/Q` to CMPCK | false path | l3 never moves CMPCK |
| CLK to TRK | maximum delay 0.5 ns | the SAR budget's release time |

The analog delays around the logic are taken at each Liberty view's own supply and temperature,
because the loop runs through the comparator and the cdac at the same corner as the logic. A
session with the slow view alone takes the slow figures. Any other session takes the fast ones,
which are the shortest.

| figure | meaning | fast (ns) | slow (ns) |
|---|---|---|---|
| `rdy_high` | RDY rise to RDY fall | 0.40 | 0.95 |
| `rdy_low` | RDY fall to the next RDY rise | 0.56 | 1.37 |
| `first_decision` | CLK rise to the window's first RDY rise | 0.93 | 2.23 |
| `cmp_hold` | RDY rise to CMP's fall with the comparator's reset | 0.27 | 0.65 |
| `cmp_lead` | CMP's edge to the RDY rise of the same decision | 0.15 | 0.36 |

Each figure is the least over the 81 conversions of one sarq run on the netlist of this logic and
the comparator whose RDY is xor(OUTP, OUTN) through a buf_2 (doc/failures/comparator-ready-early.md),
read at VDD/2 from the waveforms that the deck writes (sarq.txt, sarq_setup.txt) and rounded down
to 10 ps. The fast figures come from sarq with the ff devices at 1.32 V and -40 C
(`signoff sim signoff/ctdsm.toml sarq --corner ff_hot --at temp=-40`), the slow ones from sarq with
the ss devices at 1.08 V and 125 C (`--corner ss_cold --at temp=125`), both from the schematic on
2026-12-21. The period that the fast figures give, 0.96 ns, is below the shortest RDY rise to rise
of that run (0.979 ns). The figures before the buffer (xor2_1 driving RDY, the design of commit
51bf1de) were 0.41, 0.62, 0.97 and 0.31 ns fast, 1.02, 1.48, 2.30 and 0.78 ns slow, with no lead
of CMP credited; the first cut's (RDY from nand(XP, XN)) 0.38, 0.52, 0.86 and 0.28 ns fast, 0.91,
1.26, 2.04 and 0.69 ns slow.

## Results

You run the timing with `make logic-sta`. It runs OpenSTA 3.1.0 on the yosys netlist (`build/logic/sar_ctrl_mapped.v`, no
placement, no wires) with `rtl/sar_ctrl.sdc` at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty, one session each. It fails unless OpenSTA ran at both, the constraints name
nothing that is missing and leave no register unclocked, and every constrained path has a slack of
0 or more. The worst paths are in `build/logic/sta/paths_slow.txt` and `paths_fast.txt`. It is not
part of `make test`: the flow's slack rows (logic_setup_slack, logic_hold_slack) belong to
signoff.

Worst slacks of the synthesised netlist with the comparator's buf_2 driving RDY (OpenSTA 3.1.0,
`make logic-sta`, 2026-12-21):

| corner | worst setup (ns) | its check | worst hold (ns) | its check | unconstrained endpoints |
|---|---|---|---|---|---|
| slow, 1.08 V, 125 C | 0.034 | CLK to CMPCK, 1 ns bound | 0.094 | TRK output hold | none |
| fast, 1.32 V, -40 C | 0.136 | CMP to the bit flops, same-edge setup | 0.040 | TRK output hold | none |

With the xor2_1 driving RDY itself, its slew into the logic's eleven pins was 0.48 ns at the slow
corner, and RDY through the `done` flop to CMPCK took 1.05 ns against the 1 ns bound (-0.048 ns;
fast 0.096 ns setup, 0.040 ns hold). The buf_2 sharpens that edge; it also brings the gated RDY
clocks earlier, so that CMP's same-edge setup, with no lead credited, read -0.044 ns at the slow
corner, and the constraints now credit the lead that sarq measures (`cmp_lead`). With the nand2_1
of the first cut the worst setup slacks were 0.034 ns (slow, the CMPCK bound) and 0.016 ns (fast,
CMP's same-edge setup).

The checks that plain clocks got wrong (doc/failures/logic-timing-constraints.md) read as
follows:

These figures are the first cut's (RDY from nand2_1):

| check | slow (ns) | fast (ns) |
|---|---|---|
| CMP to the bit and code flops, setup on the same RDY edge | 0.035 | 0.016 |
| CMP to the bit and code flops, hold against the comparator's reset | 0.32 | 0.12 |
| pointer latches to the RDY gates (clock gating setup) | 0.55 | 0.22 |
| SAR reset and RSTL released before the first decision | 0.83 | 0.34 |
| CMPCK, 1 ns bound | 0.034 | 0.59 |

The sarq bench on the same netlist (schematic, 2026-12-21), with the first cut's comparator (RDY
from nand2_1, the plan of 69 cycles), with the xor2_1 driving RDY (81 cycles) and with the present
one (xor2_1 and buf_2, 81 cycles):

| run | spare_ns | code_errors | incomplete | cmp_setup_ps |
|---|---|---|---|---|
| ss_cold (1.08 V, -40 C), xor2_1 and buf_2 | 2.589 | 0 | 0 | 494.7 |
| ss, 1.08 V, 125 C, xor2_1 and buf_2 | 2.278 | 0 | 0 | 486.8 |
| ff, 1.32 V, -40 C, xor2_1 and buf_2 | 8.301 | 0 | 0 | 204.3 |
| ss, 1.08 V, 125 C, xor2_1 | 1.611 | 0 | 0 | 705.1 |
| ff, 1.32 V, -40 C, xor2_1 | 8.064 | 0 | 0 | 292.5 |
| ss_cold (1.08 V, -40 C), nand2_1 | 3.175 | 0 | 0 | 329.3 |
| ss, 1.08 V, 125 C, nand2_1 | 3.336 | 0 | 0 | 326.3 |
| ff_hot (1.32 V, 125 C), nand2_1 | 8.178 | 0 | 0 | 155.5 |
| ff, 1.32 V, -40 C, nand2_1 | 8.726 | 0 | 0 | 137.2 |

## Limits

- A session that loads the slow and the fast view together takes the fast figures, so its slow
  corner is timed against the fast loop. In such a session (OpenSTA 3.1.0, both views,
  2026-12-21) the slow corner reads a setup slack of -0.35 ns (the SAR reset's release before the
  first decision), a clock-gating slack of -0.19 ns and a CMP hold slack of -0.09 ns. They are not
  faults of the circuit, and a flow must not repair them: time each corner in its own session, as
  `make logic-sta` and signoff do, and never add delay to CMP.
- The drivers of RDY and CMP are the comparator's present gates (sg13g2_buf_2 and sg13g2_inv_2).
  When the comparator's output stage changes, the driving cells and the figures above change with
  it, and the sarq runs must be repeated.
- The figures are from the schematic. The routed netlist with its wiring is not timed yet.

## Cell delays at tt

`benches/include/sar_ctrl_cosim.spice` sets the d_cosim view's bridge delays from the kit cells'
RDY to CMPCK delays. `make logic-check` measures both views in the same stimulus (tt, 1.2 V, 27 C,
schematic, 2026-12-21, conversion 38):

| delay | kit cells (ps) | d_cosim view (ps) |
|---|---|---|
| RDY rise to CMPCK fall, decisions 1-3 | 206 | 218 |
| RDY fall to CMPCK rise | 260 | 259 |
| RDY rise to CMPCK fall, fourth decision (through `done`) | 291 | 219 |
| BPD rise to CMPCK rise | 393 | 265 |
| RDY rise to SU2 rise | 339 | 258 |
| CMPCK rise, 10-90 % | 287 | 152 |
| CMPCK fall, 90-10 % | 114 | 88 |
