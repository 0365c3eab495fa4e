# cdac: the top-plate sampling switch was too weak at the top of the input range

**Seen.** Design-review F1 (a hand estimate): the top-plate switch, a 4u/0.13u NMOS with its gate at
VDD, is 0.70 kOhm at VIN 0.30 V but 11.2 kOhm at 0.50 V at ss, 1.08 V, -40 C. `top_settle`
(benches/top_settle.sp: the cdac with its comparator load, the rdac's latches giving D[n-1], VINP at
0.50 V and 0.10 V through 50 Ohm with R_IN, the largest D[n-1] step, 0 -> 15 and 15 -> 0) confirmed it
on the schematic: the differential top-plate error at the sampling instant was **84.3 mV at ss_cold**
after the step 0 -> 15 with VINP at 0.50 V (6.2 mV after 15 -> 0), against 0.004 mV at tt and
0.002 mV at ff_hot (bench top_settle, 2026-12-20, working tree, schematic). After the step 0 -> 15
the top plate starts 198 mV above VIN and the switch, its source at VIN, keeps only 0.58 V of gate
drive: it slews in subthreshold. 84 mV is 3 SAR LSB at the top plate and 21 times the bound that the
loop needs (`top_settle`, 4 mV: 1 % of the step, the width of cdac_step's beta window).

**Cause.** The NMOS's gate drive VDD - VIN - Vt(VIN) shrinks with VIN, and with body effect Vt is
largest where VIN is highest; at ss_cold there is almost none left at 0.50 V. A transmission gate
does not help there (design-review R5: at 1.08 V and -40 C a PMOS at 0.5 V does not conduct either),
and a wider NMOS only scales a subthreshold current while adding junction capacitance to C_top.

**Fix.** A bootstrapped switch a side (design/cdac.spice): the same 4u/0.13u NMOS, its gate at
VIN + 0.71 VDD in track (schematic, tt) from an 80 fF cap_cmim charged to VDD in hold; nine MOSFETs
and one capacitor a side and one kit inv_1 shared (18 MOSFETs more in the loop, about 4 % of its
409). No gate-source or gate-drain voltage exceeds VDD. `top_settle` then gives 0.06 mV at ss_cold,
0.001 mV at tt, 0.003 mV at ff_hot (bench top_settle, 2026-12-20, working tree, schematic); beta,
the ELD step and the BPD timing in `cdac_step` are unchanged at all three corners (0.974 / 0.963 /
0.987 at tt / ss_cold / ff_hot, eldc_mv -13.20 / -13.41 / -12.95).

**The loop.** `overload` (benches/overload.sp: the whole modulator, 0 FS through wake-up, 1.25 FS for
32 cycles from cycle 49, then 0.5 FS from cycle 81) at ss_cold gives recovery_cycles = 5 with either
switch (codes 15, 15, 12, 6, 7, 9, 11 after the return with the bootstrapped one; 15, 15, 11, 7, 7, 9,
11 with the plain NMOS), 32 full-scale codes while overloaded and a settled error of 0.21 % FS (bench
overload, ss_cold, 2026-12-20, working tree, schematic). So at this overload the loop shaped the plain
switch's settling error away; the review's risk to recovery was not seen in the loop, and the fix
stands on the 21-fold miss of `top_settle`, which bounds the residual-ELD term directly.

**What remains.** At TRK's fall the gate discharge (TRKB, one inverter after TRK) starts one inverter
delay before TRKT turns XMG off, so for about 30-60 ps the discharge also pulls Cb's top plate down and
Cb draws a short dip from the input pin through XMI: about 40 mV for some 50 ps at the pin at tt with
VIN 0.30 V on both sides (a cdac_step copy with the bootstrap's nodes written out). It is common to
both sides to first order; `top_settle` prints its differential remainder, with the switches' charge
injection, as hold_mv (information, not a row): 3.1 / 3.0 / 3.7 mV at ss_cold / tt / ff_hot, against
1-3 mV beside the settling error with the plain NMOS at ss_cold (hold_mv 85.5 there, err_mv 84.3). It
follows VINP - VINN (its sign is the input's, not the step's): about -0.8 % of the sampled input, an
error of the quantizer's direct input path, which leaves that share of the signal in V_L and is
shaped by the loop. Each track Cb also takes Cb x VIN from the input pin
(about 1.6 uA at 0.5 V, 40 MHz: a 310 kOhm load beside R_IN's 5 kOhm).
