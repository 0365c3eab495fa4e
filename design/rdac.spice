* rdac: 4-bit resistor feedback DAC with matched retiming and switch drive, ctdsm.
*
* Units: 1, 2, 4, 8 per bit and side, 15 a side, each R_u = 187.5 kOhm = 37.5 R_IN, so that the
* differential DAC current (2D - 15) VREF / R_u equals the input current of a DC input
* (2D - 15)/15 x 0.4 V / R_IN at balance. OP collects the units that go to VREF for a one bit (the
* top level ties it to XN), ON the complementary units (tied to XP), so the DAC subtracts.
* Switches: each group of 2^i units per side hangs on one switch pair, a CMOS inverter between the
* DAC's reference rail VREFD and its ground rail VSSD, 2^i unit switches wide, so that the switch
* resistance in series with each unit is the same for every group (R_on,unit = 0.4 kOhm, 0.2 % of
* R_u) and the DAC stays linear.
*
* Timing (design-review T2): a unit that switches late or early by dt leaves VREF dt / R_u of charge
* at the virtual ground (0.53 fC for 100 ps). If every unit of both sides switches with the same
* edge in each direction, a code step D[n-1] -> D[n] leaves (q_rise - q_fall) (D[n] - D[n-1]) of
* differential charge: linear in the code, a small change of the DAC pulse that the loop absorbs.
* Any difference between bits or sides makes that charge code-dependent, and the loop does not
* shape it. So every bit has the same driver slice (rdac_drv), clocked by the same two clock phases:
*   - the bit and its complement come from three kit inverters of one size, each output loaded
*     by one transmission gate only, and are settled long before CK falls (sar_ctrl changes Q only
*     while CLK is high);
*   - a complementary latch: two transmission gates, open while CK is low, into a weak
*     cross-coupled pair, so L (the bit) and LN (its complement) cross together at CK fall;
*   - two identical switch-gate drivers, GP = not L for the p-side pair (its output at VREF for a
*     one) and GN = not LN for the n-side pair. A p-side unit that rises and an n-side unit that
*     rises go through the same chain of the same devices, and so do the falling ones;
*   - every driver carries the gate load of eight unit switches: bit i's pair is 2^i unit switches
*     wide and a dummy pair of 8 - 2^i unit switches, its output loaded like 8 - 2^i units (20 fF
*     each, the unit resistor's end capacitance from the kit model at 1-3 GHz), fills the rest.
* The latched bit B_i (the C_ESW bottom plates, D[n-1], and the outputs D3..D0) is LN inverted by a
* kit inverter; L carries an equal inverter as a twin load.
* In PD the clock gate holds CK low: the latches stay open and pass sar_ctrl's Q = 8.
* PD high: the two rail switches open (PMOS from VREF to VREFD, NMOS from VSSD to VSS), so every
* unit floats and VREF and the filter draw no DAC current. Exactly 15 units sit on each rail in
* every code (D on the p side and 15 - D on the n side at VREF), so each rail switch carries a
* constant current (about 50 uA) and its drop (about 0.1 mV at 2.5 Ohm) is the same for every code.
*
* R_u as four series rppd pieces, W = 1.3 um, 234.5 um long each (938 um in all):
*   260 Ohm/sq x 938 um / 1.306 um (weff) = 186.7 kOhm at res_typ, heads and switch 0.8 kOhm.
*   Mismatch (the kit's terms): sheet 1.5 %um / sqrt(1.3 um x 942 um) = 0.043 %, width
*   0.01 um^1.5 / (1.3 um x sqrt(942 um)) = 0.025 %; together 0.050 %, the budget. The
*   fixed-seed Monte Carlo of benches/rdac_unit.sp measures it (one unit with its own switch).
*   Four pieces, not one, because the kit lumps a piece's area and perimeter capacitance at its
*   ends: the pieces' inner nodes carry it along the unit, which delays the unit current by about
*   R_u C / 6 (design-review R7).
* benches/rdac_step.sp measures the switching instants of every group and side and the error
* charge of code steps.

.subckt rdac_res A B VSS n=1
* n unit resistors R_u in parallel, each four series rppd pieces (W 1.3 um, 234.5 um each), so that
* the pieces' inner nodes carry the area and perimeter capacitance along the unit. A group's 2^i
* units are one instance with n = 2^i: the kit's multiplicity m divides each piece's resistance and
* multiplies its capacitance by n, the same circuit as n units side by side (their inner nodes sit
* at the same voltages), with 3 inner nodes in place of 3 n. loop_sine at tt gave the same code in
* every one of its 560 cycles both ways, 4 % faster (2026-12-20). A Monte Carlo of the loop would
* draw one mismatch for the group, not one a unit: benches/rdac_unit.sp draws the unit's.
XR1 A  r1 VSS rppd w=1.3u l=234.5u b=0 m={n}
XR2 r1 r2 VSS rppd w=1.3u l=234.5u b=0 m={n}
XR3 r2 r3 VSS rppd w=1.3u l=234.5u b=0 m={n}
XR4 r3 B  VSS rppd w=1.3u l=234.5u b=0 m={n}
.ends rdac_res

.subckt rdac_unit OUT GP GN VDD VSS VREF
* one unit with its own switch pair, as one group member sees it: the benches' unit
XMP S GP VREF VDD sg13_lv_pmos w=2u l=0.13u
XMN S GN VSS VSS sg13_lv_nmos w=1u l=0.13u
XR S OUT VSS rdac_res
.ends rdac_unit

.subckt rdac_drv Q CKN CKP GP GN B VDD VSS
* one bit's retiming latch and switch-gate drivers; the same slice for every bit
* bit and complement: kit inverters of one size, each output loaded by one transmission gate
XIQ  QN Q  VDD VSS sg13g2_inv_1
XID  D  QN VDD VSS sg13g2_inv_1
XIDN DN Q  VDD VSS sg13g2_inv_1
* transmission gates, open while CK is low (CKN high, CKP low); NMOS 1 um and PMOS 2 um pass both
* levels in about 50 ps into the latch node (driver input about 8 fF)
XTLN L  CKN D  VSS sg13_lv_nmos w=1u l=0.13u
XTLP L  CKP D  VDD sg13_lv_pmos w=2u l=0.13u
XTMN LN CKN DN VSS sg13_lv_nmos w=1u l=0.13u
XTMP LN CKP DN VDD sg13_lv_pmos w=2u l=0.13u
* keeper: a weak cross-coupled pair (0.3/0.5 um, about a tenth of a gate's drive) holds L and LN
* while CK is high, and pulls them across together when the gates open
XKN1 LN L  VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XKP1 LN L  VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XKN2 L  LN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XKP2 L  LN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* switch-gate drivers into eight unit switches (24 um of gate, about 35 fF): NMOS 4 um, PMOS 2 um.
* The falling gate edge (a unit switch's PMOS turning on) is made the faster, because the PMOS
* conducts only once its gate is about 0.4 V below VREFD, while the NMOS conducts from 0.4 V up: with
* these sizes a switch node rises and falls at the same instant (rdac_step at tt, 2026-12-20: 342
* and 356 ps after CK falls; with PMOS 4 um and NMOS 2 um, 409 and 300 ps)
XDPN GP L  VSS VSS sg13_lv_nmos w=4u l=0.13u
XDPP GP L  VDD VDD sg13_lv_pmos w=2u l=0.13u
XDNN GN LN VSS VSS sg13_lv_nmos w=4u l=0.13u
XDNP GN LN VDD VDD sg13_lv_pmos w=2u l=0.13u
* the latched bit for the CDAC and the outputs, and its twin load on L
XIB  B  LN VDD VSS sg13g2_inv_1
XIBT BT L  VDD VSS sg13g2_inv_1
.ends rdac_drv

.subckt rdac VDD VSS VREF PD CK Q3 Q2 Q1 Q0 OP ON B3 B2 B1 B0
* the two clock phases of the latches: CKN high and CKP low while CK is low; inv_2 each for the
* eight transmission-gate gates (8 um of NMOS or 16 um of PMOS gate)
XICN CKN CK  VDD VSS sg13g2_inv_2
XICP CKP CKN VDD VSS sg13g2_inv_2
* one driver slice a bit
XDRV3 Q3 CKN CKP GP3 GN3 B3 VDD VSS rdac_drv
XDRV2 Q2 CKN CKP GP2 GN2 B2 VDD VSS rdac_drv
XDRV1 Q1 CKN CKP GP1 GN1 B1 VDD VSS rdac_drv
XDRV0 Q0 CKN CKP GP0 GN0 B0 VDD VSS rdac_drv
* rail switches, open in PD: PMOS W 960 um and NMOS W 320 um, about 2.5 Ohm each at tt. Every unit
* that switches charges or discharges its switch node (about 20 fF) from the rails, so a rail
* resistance turns the number of units that switch in a step into a delay of every switch node:
* at 20 Ohm the instants moved by up to 23 ps between a step of one group and a step of all four,
* a code-dependent charge of 1.9 fC (rdac_step at tt, 2026-12-20); at 2.5 Ohm 0.27 fC. Their gates
* are static (PD), so their size costs no speed; off in PD their gates are reverse-biased (PMOS) or
* at 0 V with the units floating behind them (NMOS).
XIPD PDB PD VDD VSS sg13g2_inv_1
XMPD VREFD PD VREF VDD sg13_lv_pmos w=960u l=0.13u ng=96
XMND VSSD PDB VSS VSS sg13_lv_nmos w=320u l=0.13u ng=32

* p side, bit 3: 8 units on one switch pair 8 x the unit switch
XMPp3 Sp3 GP3 VREFD VDD sg13_lv_pmos w=16u l=0.13u
XMNp3 Sp3 GP3 VSSD VSS sg13_lv_nmos w=8u l=0.13u
XUp3 Sp3 OP VSS rdac_res n=8
* p side, bit 2: 4 units on one switch pair 4 x the unit switch
XMPp2 Sp2 GP2 VREFD VDD sg13_lv_pmos w=8u l=0.13u
XMNp2 Sp2 GP2 VSSD VSS sg13_lv_nmos w=4u l=0.13u
XUp2 Sp2 OP VSS rdac_res n=4
* dummy: 4 unit switches and 4 units' end capacitance (80 fF, cap_cmim 7.250 um square), so
* that the driver sees eight unit switches like every other bit's
XMDp2 SpD2 GP2 VREFD VDD sg13_lv_pmos w=8u l=0.13u
XNDp2 SpD2 GP2 VSSD VSS sg13_lv_nmos w=4u l=0.13u
XCDp2 SpD2 VSS cap_cmim w=7.250u l=7.250u
* p side, bit 1: 2 units on one switch pair 2 x the unit switch
XMPp1 Sp1 GP1 VREFD VDD sg13_lv_pmos w=4u l=0.13u
XMNp1 Sp1 GP1 VSSD VSS sg13_lv_nmos w=2u l=0.13u
XUp1 Sp1 OP VSS rdac_res n=2
* dummy: 6 unit switches and 6 units' end capacitance (120 fF, cap_cmim 8.891 um square), so
* that the driver sees eight unit switches like every other bit's
XMDp1 SpD1 GP1 VREFD VDD sg13_lv_pmos w=12u l=0.13u
XNDp1 SpD1 GP1 VSSD VSS sg13_lv_nmos w=6u l=0.13u
XCDp1 SpD1 VSS cap_cmim w=8.891u l=8.891u
* p side, bit 0: 1 unit on one switch pair 1 x the unit switch
XMPp0 Sp0 GP0 VREFD VDD sg13_lv_pmos w=2u l=0.13u
XMNp0 Sp0 GP0 VSSD VSS sg13_lv_nmos w=1u l=0.13u
XUp0 Sp0 OP VSS rdac_res n=1
* dummy: 7 unit switches and 7 units' end capacitance (140 fF, cap_cmim 9.608 um square), so
* that the driver sees eight unit switches like every other bit's
XMDp0 SpD0 GP0 VREFD VDD sg13_lv_pmos w=14u l=0.13u
XNDp0 SpD0 GP0 VSSD VSS sg13_lv_nmos w=7u l=0.13u
XCDp0 SpD0 VSS cap_cmim w=9.608u l=9.608u
* n side, bit 3: 8 units on one switch pair 8 x the unit switch
XMPn3 Sn3 GN3 VREFD VDD sg13_lv_pmos w=16u l=0.13u
XMNn3 Sn3 GN3 VSSD VSS sg13_lv_nmos w=8u l=0.13u
XUn3 Sn3 ON VSS rdac_res n=8
* n side, bit 2: 4 units on one switch pair 4 x the unit switch
XMPn2 Sn2 GN2 VREFD VDD sg13_lv_pmos w=8u l=0.13u
XMNn2 Sn2 GN2 VSSD VSS sg13_lv_nmos w=4u l=0.13u
XUn2 Sn2 ON VSS rdac_res n=4
* dummy: 4 unit switches and 4 units' end capacitance (80 fF, cap_cmim 7.250 um square), so
* that the driver sees eight unit switches like every other bit's
XMDn2 SnD2 GN2 VREFD VDD sg13_lv_pmos w=8u l=0.13u
XNDn2 SnD2 GN2 VSSD VSS sg13_lv_nmos w=4u l=0.13u
XCDn2 SnD2 VSS cap_cmim w=7.250u l=7.250u
* n side, bit 1: 2 units on one switch pair 2 x the unit switch
XMPn1 Sn1 GN1 VREFD VDD sg13_lv_pmos w=4u l=0.13u
XMNn1 Sn1 GN1 VSSD VSS sg13_lv_nmos w=2u l=0.13u
XUn1 Sn1 ON VSS rdac_res n=2
* dummy: 6 unit switches and 6 units' end capacitance (120 fF, cap_cmim 8.891 um square), so
* that the driver sees eight unit switches like every other bit's
XMDn1 SnD1 GN1 VREFD VDD sg13_lv_pmos w=12u l=0.13u
XNDn1 SnD1 GN1 VSSD VSS sg13_lv_nmos w=6u l=0.13u
XCDn1 SnD1 VSS cap_cmim w=8.891u l=8.891u
* n side, bit 0: 1 unit on one switch pair 1 x the unit switch
XMPn0 Sn0 GN0 VREFD VDD sg13_lv_pmos w=2u l=0.13u
XMNn0 Sn0 GN0 VSSD VSS sg13_lv_nmos w=1u l=0.13u
XUn0 Sn0 ON VSS rdac_res n=1
* dummy: 7 unit switches and 7 units' end capacitance (140 fF, cap_cmim 9.608 um square), so
* that the driver sees eight unit switches like every other bit's
XMDn0 SnD0 GN0 VREFD VDD sg13_lv_pmos w=14u l=0.13u
XNDn0 SnD0 GN0 VSSD VSS sg13_lv_nmos w=7u l=0.13u
XCDn0 SnD0 VSS cap_cmim w=9.608u l=9.608u
* estimated wiring: each summing node runs about 200 um past 15 units to the filter
CwOP OP VSS 20f
CwON ON VSS 20f
.ends rdac
