# comparator: the ready signal rose before the latch had decided

**Seen.** RDY was NAND(XP, XN). A hand deck of the comparator in its C_top load (comp_speed's input
network, 1 kOhm rppd and a 472.5 fF cap_cmim on each input, CK through a kit buf_2, each output into
a kit inv_1; schematic, 2026-12-21) showed RDY rising 395 ps after CK at tt for every input from
-0.5 to +0.5 mV. Between -0.1 and +0.2 mV it rose while XP and XN were both at 0.50-0.54 V and OUTP
and OUTN both at 0.46-0.59 V, 160-620 ps before the outputs parted. At -0.2 mV OUTP went on to
1.09 V after RDY and then fell back to 0. With the logic's loads (OUTP into an inv_1 and four flop D
pins, RDY into an inv_1, four flop clocks, a nand2 and an and2) at ss_cold, RDY rose at -0.1 mV with
OUTP at 1.02 V and OUTN at 1.04 V. In `sarq` the bit flops still took the right bit, but only
because the gated RDY clocks reach them 230-350 ps after RDY. A clock tree or the extracted CMP net
would shorten that lag and lose SAR steps.

**Cause.** In the double-tail latch XP and XN first fall together, pulled by the latch tail, and
part only as the latch regenerates. The NAND fires once both are below its threshold, so its edge
marks the common fall and not the decision. Near a zero input the latch needs several hundred ps
more to part, and until then either output can still go either way.

**Fix.** RDY = XOR(OUTP, OUTN) with a kit xor2_1, and a dummy xor2_1 with swapped inputs so that
OUTP and OUTN carry equal loads. XP and XN now drive one inv_2 each and nothing else. Both outputs
are low in reset, so RDY stays 0 while CK is low. Near a zero input both outputs rise part way
together, which the xor reads as equal, and RDY rises only once the losing output has fallen below
the NMOS threshold. In the same hand deck RDY rose 90-210 ps after the outputs parted at tt,
190-340 ps at ss_cold (330-400 ps with the logic's loads) and 125-175 ps at ff_hot (logic's loads),
with the losing output at 0.00-0.12 V at that instant. No output crossed VDD/2 again after RDY
rose, and RDY stayed below 0.14 V until the outputs had parted.

An xnor2_1 with an inverter was tried first and rejected. At ss_cold and +0.01 mV its RDY rose with
OUTP at 0.69 V and OUTN at 0.84 V, because the xnor's nand stage reads two mid-rail inputs as
different.

## Cost

The ready detector now waits for the latch and adds the xor's delay to every decision and every
reset. The `sarq` plan gained near-zero points (+0.05, -0.05 and -0.5 mV from y_7, y_3, y_9 and y_6,
one threshold of each decision), whose codes must be k or k + 1.

| figure | corner | NAND(XP, XN) | XOR(OUTP, OUTN) |
| --- | --- | --- | --- |
| comp_speed t_dec_ns | tt | 0.394 | 0.527 |
| comp_speed t_dec_ns | ss_cold | 0.609 | 0.741 |
| comp_speed t_dec_ns | ff_hot | 0.295 | 0.439 |
| comp_speed t_rst_ns | tt | 0.216 | 0.299 |
| comp_speed t_rst_ns | ss_cold | 0.321 | 0.455 |
| comp_speed t_rst_ns | ff_hot | 0.168 | 0.226 |
| comp_speed p_uw | tt | 157.3 | 164.8 |
| comp_speed p_uw | ss_cold | 109.6 | 117.3 |
| comp_speed p_uw | ff_hot | 233.1 | 233.7 |
| comp_offset sigma, mV (30 samples, 1.08 V) | tt | 3.40 | 3.26 |
| comp_offset mean, mV | tt | -0.27 | -0.22 |

| sarq figure, 81-cycle plan | ss_cold, NAND | ss_cold, XOR | tt, XOR |
| --- | --- | --- | --- |
| spare_ns | 2.762 | 1.489 | 5.506 |
| t4_ns | 9.721 | 10.994 | 6.982 |
| code_errors | 0 | 0 | 0 |
| incomplete | 0 | 0 | 0 |
| cmp_setup_ps | 325.2 | 671.4 | 414.9 |

The spare at ss_cold falls by 1.27 ns and stays above its 1 ns limit. The setup margin of CMP at the
bit flops doubles, since CMP has settled before RDY rises. At tt the decision changed sides between
-0.05 and -0.5 mV at all four near-zero thresholds. At ss_cold it changed sides only at y_6: every
point within 0.5 mV of y_7 and y_3 read k + 1 and every one of y_9 read k, so at that corner
decisions 1-3 were near zero but of one sign. If the spare is ever needed, two xor2_1 in parallel
with swapped inputs, in place of the dummy, raised RDY about 90 ps earlier in each decision at
ss_cold in the hand deck (logic's loads).

The figures in both tables are from the schematic, each from `signoff sim` of one bench at one
corner on 2026-12-21, with the plan of 81 cycles for `sarq`. The NAND figures come from the design
before the change, the XOR figures from the design after it.

## RDY buffered

The xor2_1 drove RDY into the logic's eleven pins with a 0.48 ns edge at the slow Liberty, and
`make logic-sta` missed the 1 ns CMPCK bound there by 0.048 ns (doc/logic_timing.md). A buf_2 now
drives RDY from the xor2_1; OUTP and OUTN keep the same loads. `signoff sim`, schematic,
2026-12-21, each one bench at one corner (comp_offset with its binary search,
doc/failures/ci-time.md):

| figure | corner | xor2_1 | xor2_1 and buf_2 |
| --- | --- | --- | --- |
| comp_speed t_dec_ns (RDY into one inv_1) | tt / ss_cold / ff_hot | 0.527 / 0.741 / 0.439 | 0.592 / 0.848 / 0.486 |
| comp_speed t_rst_ns | tt / ss_cold / ff_hot | 0.299 / 0.455 / 0.226 | 0.359 / 0.552 / 0.268 |
| comp_speed p_uw | tt / ss_cold / ff_hot | 164.8 / 117.3 / 233.7 | 173.6 / 124.2 / 245.4 |
| comp_offset sigma, mV (30 samples, 1.08 V) | tt | 3.84 (ramp, CI of commit c881266) | 3.82 (binary search) |
| sarq spare_ns / t4_ns / cmp_setup_ps | ss_cold | 1.489 / 10.994 / 671.4 | 2.589 / 9.893 / 494.7 |

Into comp_speed's single load the buffer adds its own delay; into the logic's pins it saves more
than that, and sarq's spare at ss_cold grows by 1.1 ns. The gated RDY clocks come earlier too, so
CMP's setup at the bit flops (cmp_setup_ps) falls, and stays above its 112 ps row.

The loop decks run the logic's RTL view (d_cosim), whose RDY input has no pin load, so there the
buffer only adds its delay to every decision and reset. loop_sine (schematic, noiseless, tone on
bin 3 unless named; `signoff sim`, 2026-12-21; the xor2_1 runs from the design of commit e2ef7ca
with the comparator of commit c881266):

| run | xor2_1 | xor2_1 and buf_2 |
| --- | --- | --- |
| tt | 72.23 dB (the CI verification of commit c881266 read the same) | 68.92 dB (CI verification of commit e2ef7ca) |
| tt, the RTL view's gate delay 150 -> 85 ps | - | 72.10 dB |
| tt, bin 7 | - | 68.93 dB |
| ss_cold | 69.17 dB | 69.38 dB |
| ss_cold, bin 7 | - | 68.80 dB |

Before the xor ready (commit 56ec2c3, doc/sine_sweep.md of that commit) the same runs read 72.57,
71.88, 76.61 and 69.72 dB. Giving the buffer's delay back in the RTL view's gate delay (which also
moves TRK, CMPCK and the SAR controls by 65 ps) restores the tt figure, so the loop's SNDR follows
the timing of the logic's answers, though the RDAC and C_ESW take the code at the CLK falling edge
(design/rdac.spice). Which path carries it is not found (signoff/pending, sndr_logic_timing).

