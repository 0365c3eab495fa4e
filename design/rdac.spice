* rdac: 4-bit resistor feedback DAC with retiming flip-flops, ctdsm.
*
* Units: 1, 2, 4, 8 per bit and side, 15 a side, each R_u = 187.5 kOhm = 37.5 R_IN, so that the
* differential DAC current (2D - 15) VREF / R_u equals the input current of a DC input
* (2D - 15)/15 x 0.4 V / R_IN at balance. OP collects the units that go to VREF for a one bit (the
* top level ties it to XN), ON the complementary units (tied to XP), so the DAC subtracts.
* Switches: each group of 2^i units per side hangs on one switch pair, a CMOS inverter between the
* DAC's reference rail VREFD and its ground rail VSSD, 2^i unit switches wide, so that the switch
* resistance in series with each unit is the same for every group (R_on,unit = 0.4 kOhm, 0.2 % of
* R_u) and the DAC stays linear. The p-side pair of bit i takes B_i's complement as its gate (its
* output at VREF for a one), the n-side pair B_i itself.
* Retiming: four kit latches (sg13g2_dlhq_1), transparent while CK (the gated CLK) is low, take
* Q3..Q0 and give B3..B0, which drive the units, the C_ESW bottom plates (D[n-1]) and the outputs
* D3..D0. sar_ctrl changes Q only while CLK is high (when its conversion is done), so B changes at
* the CLK falling edge, when the latches open, and holds through the next conversion. In PD the
* clock gate holds CK low, the latches stay open and pass sar_ctrl's Q = 8.
* PD high: the two rail switches open (PMOS from VREF to VREFD, NMOS from VSSD to VSS), so every
* unit floats and VREF and the filter draw no DAC current. Exactly 15 units sit on each rail in
* every code (D on the p side and 15 - D on the n side at VREF), so each rail switch carries a
* constant current (about 50 uA) and its drop (about 1 mV at 20 Ohm) is the same for every code.
*
* R_u as four series rppd pieces, W = 1.3 um, 234.5 um long each (938 um in all):
*   260 Ohm/sq x 938 um / 1.306 um (weff) = 186.7 kOhm at res_typ, heads and switch 0.8 kOhm.
*   Mismatch (the kit's terms): sheet 1.5 %um / sqrt(1.3 um x 942 um) = 0.043 %, width
*   0.01 um^1.5 / (1.3 um x sqrt(942 um)) = 0.025 %; together 0.050 %, the budget. The
*   fixed-seed Monte Carlo of benches/rdac_unit.sp measures it (one unit with its own switch).
*   Four pieces, not one, because the kit lumps a piece's area and perimeter capacitance at its
*   ends: the pieces' inner nodes carry it along the unit, which delays the unit current by about
*   R_u C / 6 (design-review R7).

.subckt rdac_res A B VSS
* one unit resistor R_u: four series rppd pieces (W 1.3 um, 234.5 um each), so that the pieces'
* inner nodes carry the area and perimeter capacitance along the unit
XR1 A  r1 VSS rppd w=1.3u l=234.5u b=0
XR2 r1 r2 VSS rppd w=1.3u l=234.5u b=0
XR3 r2 r3 VSS rppd w=1.3u l=234.5u b=0
XR4 r3 B  VSS rppd w=1.3u l=234.5u b=0
.ends rdac_res

.subckt rdac_unit OUT GP GN VDD VSS VREF
* one unit with its own switch pair, as one group member sees it: the benches' unit
XMP S GP VREF VDD sg13_lv_pmos w=2u l=0.13u
XMN S GN VSS VSS sg13_lv_nmos w=1u l=0.13u
XR S OUT VSS rdac_res
.ends rdac_unit

.subckt rdac VDD VSS VREF PD CK Q3 Q2 Q1 Q0 OP ON B3 B2 B1 B0
* retiming latches, transparent while CK is low (CKN high)
XICK CKN CK VDD VSS sg13g2_inv_1
XL3 B3 Q3 CKN VDD VSS sg13g2_dlhq_1
XL2 B2 Q2 CKN VDD VSS sg13g2_dlhq_1
XL1 B1 Q1 CKN VDD VSS sg13g2_dlhq_1
XL0 B0 Q0 CKN VDD VSS sg13g2_dlhq_1
* complements for the p-side switch pairs; bit 3's pair (16 um PMOS, 8 um NMOS, about 25 fF of
* gate) is driven by an inv_2, the others by inv_1, edges of about 0.2 ns at tt against the unit's
* own 4.6 ns delay
XIB3 BN3 B3 VDD VSS sg13g2_inv_2
XIB2 BN2 B2 VDD VSS sg13g2_inv_1
XIB1 BN1 B1 VDD VSS sg13g2_inv_1
XIB0 BN0 B0 VDD VSS sg13g2_inv_1
* rail switches, open in PD: PMOS W 120 um (about 20 Ohm at 1.0 V of gate drive, tt), NMOS W 40 um
XIPD PDB PD VDD VSS sg13g2_inv_1
XMPD VREFD PD VREF VDD sg13_lv_pmos w=120u l=0.13u ng=12
XMND VSSD PDB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4
* units: one instance each, so that each draws its own mismatch
* p side, bit 3: 8 units on one switch pair 8 x the unit switch
XMPp3 Sp3 BN3 VREFD VDD sg13_lv_pmos w=16u l=0.13u
XMNp3 Sp3 BN3 VSSD VSS sg13_lv_nmos w=8u l=0.13u
XUp3_0 Sp3 OP VSS rdac_res
XUp3_1 Sp3 OP VSS rdac_res
XUp3_2 Sp3 OP VSS rdac_res
XUp3_3 Sp3 OP VSS rdac_res
XUp3_4 Sp3 OP VSS rdac_res
XUp3_5 Sp3 OP VSS rdac_res
XUp3_6 Sp3 OP VSS rdac_res
XUp3_7 Sp3 OP VSS rdac_res
* p side, bit 2: 4 units on one switch pair 4 x the unit switch
XMPp2 Sp2 BN2 VREFD VDD sg13_lv_pmos w=8u l=0.13u
XMNp2 Sp2 BN2 VSSD VSS sg13_lv_nmos w=4u l=0.13u
XUp2_0 Sp2 OP VSS rdac_res
XUp2_1 Sp2 OP VSS rdac_res
XUp2_2 Sp2 OP VSS rdac_res
XUp2_3 Sp2 OP VSS rdac_res
* p side, bit 1: 2 units on one switch pair 2 x the unit switch
XMPp1 Sp1 BN1 VREFD VDD sg13_lv_pmos w=4u l=0.13u
XMNp1 Sp1 BN1 VSSD VSS sg13_lv_nmos w=2u l=0.13u
XUp1_0 Sp1 OP VSS rdac_res
XUp1_1 Sp1 OP VSS rdac_res
* p side, bit 0: 1 unit on one switch pair 1 x the unit switch
XMPp0 Sp0 BN0 VREFD VDD sg13_lv_pmos w=2u l=0.13u
XMNp0 Sp0 BN0 VSSD VSS sg13_lv_nmos w=1u l=0.13u
XUp0_0 Sp0 OP VSS rdac_res
* n side, bit 3: 8 units on one switch pair 8 x the unit switch
XMPn3 Sn3 B3 VREFD VDD sg13_lv_pmos w=16u l=0.13u
XMNn3 Sn3 B3 VSSD VSS sg13_lv_nmos w=8u l=0.13u
XUn3_0 Sn3 ON VSS rdac_res
XUn3_1 Sn3 ON VSS rdac_res
XUn3_2 Sn3 ON VSS rdac_res
XUn3_3 Sn3 ON VSS rdac_res
XUn3_4 Sn3 ON VSS rdac_res
XUn3_5 Sn3 ON VSS rdac_res
XUn3_6 Sn3 ON VSS rdac_res
XUn3_7 Sn3 ON VSS rdac_res
* n side, bit 2: 4 units on one switch pair 4 x the unit switch
XMPn2 Sn2 B2 VREFD VDD sg13_lv_pmos w=8u l=0.13u
XMNn2 Sn2 B2 VSSD VSS sg13_lv_nmos w=4u l=0.13u
XUn2_0 Sn2 ON VSS rdac_res
XUn2_1 Sn2 ON VSS rdac_res
XUn2_2 Sn2 ON VSS rdac_res
XUn2_3 Sn2 ON VSS rdac_res
* n side, bit 1: 2 units on one switch pair 2 x the unit switch
XMPn1 Sn1 B1 VREFD VDD sg13_lv_pmos w=4u l=0.13u
XMNn1 Sn1 B1 VSSD VSS sg13_lv_nmos w=2u l=0.13u
XUn1_0 Sn1 ON VSS rdac_res
XUn1_1 Sn1 ON VSS rdac_res
* n side, bit 0: 1 unit on one switch pair 1 x the unit switch
XMPn0 Sn0 B0 VREFD VDD sg13_lv_pmos w=2u l=0.13u
XMNn0 Sn0 B0 VSSD VSS sg13_lv_nmos w=1u l=0.13u
XUn0_0 Sn0 ON VSS rdac_res
* estimated wiring: each summing node runs about 200 um past 15 units to the filter
CwOP OP VSS 20f
CwON ON VSS 20f
.ends rdac
