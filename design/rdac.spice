* rdac: 4-bit resistor feedback DAC with retiming flip-flops, ctdsm.
*
* Units: 1, 2, 4, 8 per bit and side, 15 a side, each R_u = 187.5 kOhm = 37.5 R_IN, so that the
* differential DAC current (2D - 15) VREF / R_u equals the input current of a DC input
* (2D - 15)/15 x 0.4 V / R_IN at balance. OP collects the units that go to VREF for a one bit (the
* top level ties it to XN), ON the complementary units (tied to XP), so the DAC subtracts.
* Switches: each group of 2^i units per side shares one PMOS switch to VREF and one NMOS switch to
* VSS, 2^i unit switches wide, so that the switch resistance in series with each unit is the same
* for every group (R_on,unit = 0.4 kOhm, 0.2 % of R_u) and the DAC stays linear.
* Retiming: four kit latches (sg13g2_dllrq_1), transparent while CK (the gated CLK) is low, take
* Q3..Q0 and give B3..B0, which drive the units, the C_ESW bottom plates (D[n-1]) and the outputs
* D3..D0. sar_ctrl changes Q only while CLK is high (when its conversion is done), so B changes at
* the CLK falling edge, when the latches open, and holds through the next conversion.
* PD high: latches reset to code 8 (bit 3 stored inverted), and every switch opens (NAND gates high,
* NOR gates low), so VREF and the filter draw no DAC current.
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
* power-down: PDB low resets the latches
XIPD PDB PD VDD VSS sg13g2_inv_1
* retiming latches, transparent while CK is low; bit 3 resets to 1: stored inverted
XIQ3 Q3B Q3 VDD VSS sg13g2_inv_1
XL3 B3N Q3B CK PDB VDD VSS sg13g2_dllrq_1
XL2 B2 Q2 CK PDB VDD VSS sg13g2_dllrq_1
XL1 B1 Q1 CK PDB VDD VSS sg13g2_dllrq_1
XL0 B0 Q0 CK PDB VDD VSS sg13g2_dllrq_1
XIB3 B3 B3N VDD VSS sg13g2_inv_1
XIB2 B2N B2 VDD VSS sg13g2_inv_1
XIB1 B1N B1 VDD VSS sg13g2_inv_1
XIB0 B0N B0 VDD VSS sg13g2_inv_1
* switch drivers: P side (OP) at VREF for a one, N side (ON) at VREF for a zero; all open in PD.
* The largest switch (bit 3: 16 um PMOS, 8 um NMOS, about 25 fF of gate) is driven by a _1 cell in
* about 0.2 ns at tt, short against the unit's own 4.6 ns delay.
XGPP3 GPP3 B3 PDB VDD VSS sg13g2_nand2_1
XGNP3 GNP3 B3 PD VDD VSS sg13g2_nor2_1
XGPN3 GPN3 B3N PDB VDD VSS sg13g2_nand2_1
XGNN3 GNN3 B3N PD VDD VSS sg13g2_nor2_1
XGPP2 GPP2 B2 PDB VDD VSS sg13g2_nand2_1
XGNP2 GNP2 B2 PD VDD VSS sg13g2_nor2_1
XGPN2 GPN2 B2N PDB VDD VSS sg13g2_nand2_1
XGNN2 GNN2 B2N PD VDD VSS sg13g2_nor2_1
XGPP1 GPP1 B1 PDB VDD VSS sg13g2_nand2_1
XGNP1 GNP1 B1 PD VDD VSS sg13g2_nor2_1
XGPN1 GPN1 B1N PDB VDD VSS sg13g2_nand2_1
XGNN1 GNN1 B1N PD VDD VSS sg13g2_nor2_1
XGPP0 GPP0 B0 PDB VDD VSS sg13g2_nand2_1
XGNP0 GNP0 B0 PD VDD VSS sg13g2_nor2_1
XGPN0 GPN0 B0N PDB VDD VSS sg13g2_nand2_1
XGNN0 GNN0 B0N PD VDD VSS sg13g2_nor2_1
* units: one instance each, so that each draws its own mismatch
* p side, bit 3: 8 units behind one switch pair 8 x the unit switch
XMPp3 Sp3 GPP3 VREF VDD sg13_lv_pmos w=16u l=0.13u
XMNp3 Sp3 GNP3 VSS VSS sg13_lv_nmos w=8u l=0.13u
XUp3_0 Sp3 OP VSS rdac_res
XUp3_1 Sp3 OP VSS rdac_res
XUp3_2 Sp3 OP VSS rdac_res
XUp3_3 Sp3 OP VSS rdac_res
XUp3_4 Sp3 OP VSS rdac_res
XUp3_5 Sp3 OP VSS rdac_res
XUp3_6 Sp3 OP VSS rdac_res
XUp3_7 Sp3 OP VSS rdac_res
* p side, bit 2: 4 units behind one switch pair 4 x the unit switch
XMPp2 Sp2 GPP2 VREF VDD sg13_lv_pmos w=8u l=0.13u
XMNp2 Sp2 GNP2 VSS VSS sg13_lv_nmos w=4u l=0.13u
XUp2_0 Sp2 OP VSS rdac_res
XUp2_1 Sp2 OP VSS rdac_res
XUp2_2 Sp2 OP VSS rdac_res
XUp2_3 Sp2 OP VSS rdac_res
* p side, bit 1: 2 units behind one switch pair 2 x the unit switch
XMPp1 Sp1 GPP1 VREF VDD sg13_lv_pmos w=4u l=0.13u
XMNp1 Sp1 GNP1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XUp1_0 Sp1 OP VSS rdac_res
XUp1_1 Sp1 OP VSS rdac_res
* p side, bit 0: 1 unit behind one switch pair 1 x the unit switch
XMPp0 Sp0 GPP0 VREF VDD sg13_lv_pmos w=2u l=0.13u
XMNp0 Sp0 GNP0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XUp0_0 Sp0 OP VSS rdac_res
* n side, bit 3: 8 units behind one switch pair 8 x the unit switch
XMPn3 Sn3 GPN3 VREF VDD sg13_lv_pmos w=16u l=0.13u
XMNn3 Sn3 GNN3 VSS VSS sg13_lv_nmos w=8u l=0.13u
XUn3_0 Sn3 ON VSS rdac_res
XUn3_1 Sn3 ON VSS rdac_res
XUn3_2 Sn3 ON VSS rdac_res
XUn3_3 Sn3 ON VSS rdac_res
XUn3_4 Sn3 ON VSS rdac_res
XUn3_5 Sn3 ON VSS rdac_res
XUn3_6 Sn3 ON VSS rdac_res
XUn3_7 Sn3 ON VSS rdac_res
* n side, bit 2: 4 units behind one switch pair 4 x the unit switch
XMPn2 Sn2 GPN2 VREF VDD sg13_lv_pmos w=8u l=0.13u
XMNn2 Sn2 GNN2 VSS VSS sg13_lv_nmos w=4u l=0.13u
XUn2_0 Sn2 ON VSS rdac_res
XUn2_1 Sn2 ON VSS rdac_res
XUn2_2 Sn2 ON VSS rdac_res
XUn2_3 Sn2 ON VSS rdac_res
* n side, bit 1: 2 units behind one switch pair 2 x the unit switch
XMPn1 Sn1 GPN1 VREF VDD sg13_lv_pmos w=4u l=0.13u
XMNn1 Sn1 GNN1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XUn1_0 Sn1 ON VSS rdac_res
XUn1_1 Sn1 ON VSS rdac_res
* n side, bit 0: 1 unit behind one switch pair 1 x the unit switch
XMPn0 Sn0 GPN0 VREF VDD sg13_lv_pmos w=2u l=0.13u
XMNn0 Sn0 GNN0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XUn0_0 Sn0 ON VSS rdac_res
* estimated wiring: each summing node runs about 200 um past 15 units to the filter
CwOP OP VSS 20f
CwON ON VSS 20f
.ends rdac
