* rdac: 4-bit resistor feedback DAC with retiming flip-flops, ctdsm.
*
* Units: 1, 2, 4, 8 per bit and side, 15 a side, each R_u = 187.5 kOhm = 37.5 R_IN, so that the
* differential DAC current (2D - 15) VREF / R_u equals the input current of a DC input
* (2D - 15)/15 x 0.4 V / R_IN at balance. OP collects the units that go to VREF for a one bit (the
* top level ties it to XN), ON the complementary units (tied to XP), so the DAC subtracts.
* Each unit has its own PMOS switch to VREF and NMOS switch to VSS: a per-unit switch resistance
* adds to every unit alike and keeps the DAC linear; a switch shared by a group would not.
* Retiming: four kit flip-flops (sg13g2_dfrbp_1) take Q3..Q0 at CKN rising (the CLK falling edge)
* and give B3..B0, which drive the units, the C_ESW bottom plates (D[n-1]) and the outputs D3..D0.
* PD high: flip-flops reset to code 8 (B3 = 1 by storing its complement and reading Q_N), and every
* unit switch opens (NAND gates high, NOR gates low), so VREF and the filter draw no DAC current.
*
* R_u as four series rppd pieces, W = 1.3 um, 234.5 um long each (938 um in all):
*   260 Ohm/sq x 938 um / 1.306 um (weff) = 186.7 kOhm at res_typ, heads and switch 0.8 kOhm.
*   Mismatch (the kit's terms): sheet 1.5 %um / sqrt(1.3 um x 942 um) = 0.043 %, width
*   0.01 um^1.5 / (1.3 um x sqrt(942 um)) = 0.025 %; together 0.050 %, the budget. The
*   fixed-seed Monte Carlo of benches/rdac_unit.sp measures it.
*   Four pieces, not one, because the kit lumps a piece's area and perimeter capacitance at its
*   ends: the pieces' inner nodes carry it along the unit, which delays the unit current by about
*   R_u C / 6 (design-review R7).

.subckt rdac_unit OUT GP GN VDD VSS VREF
* switches: Ron about 0.4 kOhm (0.2 % of R_u, alike for every unit); wide enough that their own
* mismatch (a few % of Ron) stays near 0.01 % of the unit
XMP S GP VREF VDD sg13_lv_pmos w=2u l=0.13u
XMN S GN VSS VSS sg13_lv_nmos w=1u l=0.13u
XR1 S  r1 VSS rppd w=1.3u l=234.5u b=0
XR2 r1 r2 VSS rppd w=1.3u l=234.5u b=0
XR3 r2 r3 VSS rppd w=1.3u l=234.5u b=0
XR4 r3 OUT VSS rppd w=1.3u l=234.5u b=0
.ends rdac_unit

.subckt rdac VDD VSS VREF PD CKN Q3 Q2 Q1 Q0 OP ON B3 B2 B1 B0
* power-down: PDB low resets the flip-flops
XIPD PDB PD VDD VSS sg13g2_inv_1
* bit 3 resets to 1: store its complement, read Q_N
XIQ3 Q3B Q3 VDD VSS sg13g2_inv_1
XF3 B3N B3 CKN Q3B PDB VDD VSS sg13g2_dfrbp_1
XF2 B2 B2N CKN Q2 PDB VDD VSS sg13g2_dfrbp_1
XF1 B1 B1N CKN Q1 PDB VDD VSS sg13g2_dfrbp_1
XF0 B0 B0N CKN Q0 PDB VDD VSS sg13g2_dfrbp_1
* switch drivers: P side (OP) at VREF for a one, N side (ON) at VREF for a zero; all open in PD.
* One gate drives up to 8 unit switches (about 8 x 1 fF): a _1 cell is enough at 40 MHz.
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
* units, one instance each so that each draws its own mismatch
XUp3_0 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_1 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_2 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_3 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_4 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_5 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_6 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp3_7 OP GPP3 GNP3 VDD VSS VREF rdac_unit
XUp2_0 OP GPP2 GNP2 VDD VSS VREF rdac_unit
XUp2_1 OP GPP2 GNP2 VDD VSS VREF rdac_unit
XUp2_2 OP GPP2 GNP2 VDD VSS VREF rdac_unit
XUp2_3 OP GPP2 GNP2 VDD VSS VREF rdac_unit
XUp1_0 OP GPP1 GNP1 VDD VSS VREF rdac_unit
XUp1_1 OP GPP1 GNP1 VDD VSS VREF rdac_unit
XUp0_0 OP GPP0 GNP0 VDD VSS VREF rdac_unit
XUn3_0 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_1 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_2 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_3 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_4 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_5 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_6 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn3_7 ON GPN3 GNN3 VDD VSS VREF rdac_unit
XUn2_0 ON GPN2 GNN2 VDD VSS VREF rdac_unit
XUn2_1 ON GPN2 GNN2 VDD VSS VREF rdac_unit
XUn2_2 ON GPN2 GNN2 VDD VSS VREF rdac_unit
XUn2_3 ON GPN2 GNN2 VDD VSS VREF rdac_unit
XUn1_0 ON GPN1 GNN1 VDD VSS VREF rdac_unit
XUn1_1 ON GPN1 GNN1 VDD VSS VREF rdac_unit
XUn0_0 ON GPN0 GNN0 VDD VSS VREF rdac_unit
* estimated wiring: each summing node runs about 200 um past 15 units to the filter
CwOP OP VSS 20f
CwON ON VSS 20f
.ends rdac
