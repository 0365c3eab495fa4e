# comparator: the ready gate loaded XP and XN unequally

**Seen.** First `comp_speed` run at tt (schematic): OUTP was 1 at both +1 mV and -1 mV; at +-20 mV
the signs were right, so a systematic offset above 1 mV.

**Cause.** RDY = NAND(XP, XN) with a kit nand2_1: its A and B inputs differ (A drives the NMOS at
the output, B the one at VSS; different gate and Miller capacitance), so XP and XN carried unequal
loads while they fall together at the start of evaluation.

**Fix.** A dummy nand2_1 with the inputs swapped (`XRDYD`), so each latch node sees one A pin, one B
pin and one inverter. Nominal offset then -0.75 mV at tt 1.2 V and -0.25 mV at 1.08 V (`comp_offset`,
0.5 mV steps), and +-1 mV decided with the right sign in `comp_speed`.
