* cdac: SAR capacitor DAC with the charge-domain residual ELD compensation (ctdsm)
*
* Per side (p: TOPP, VINP, VLP; n: TOPN, VINN, VLN), C_u = 10 fF, C_e = 7.6 fF:
*   C_S    = 18.75 C_u = 187.5 fF: SAR groups of 4, 2 and 1 C_u and a fixed part of 11.75 C_u.
*   C_ELDC = C_ESW + C_EF: C_ESW = 8-4-2-1 x C_e = 114.0 fF on the code before, C_EF fixed to VSS.
* Sequence (doc/blocks.md):
*   TRK high (track): TOPP/TOPN follow VINP/VINN (bootstrapped NMOS switches); every C_S bottom
*     plate follows VLP/VLN (transmission gates); C_ESW bottom plates on the p side at VREF for
*     B_i = 1 and VSS for 0, the n side the complement.
*   TRK falls: the top plates open first (TRKB), then the transmission gates (T1), then the
*     reference switches close (RS): the SAR groups and every C_ESW bottom plate go to VREF, the fixed
*     C_S part to VSS; then BPD rises (RS through three kit buffers).
*   Then monotonic switching: SD_k moves the p-side group k from VREF to VSS, SU_k the n-side group k
*     (sar_ctrl raises SD_k after a 1, SU_k after a 0, so the side that decided high moves down).
* Each move acts on the difference exactly as the split-half mid-level scheme would (group k
* steps TOPP - TOPN by 2^k C_u VREF / C_top, 2^k LSB referred to C_S), with a single reference level
* per capacitor, so no capacitor is split and each has one switch pair. Only the common mode differs:
* after the bottom plates move it is 0.30 V + (70 fF x 0.5 V - 117.5 fF x 0.5 V + 57 fF x 1 V) /
* 472.5 fF = 0.370 V (V_L at 0.5 V, C_ESW at half its code on average), and each SAR move lowers it
* by half its step, to 0.30 V at the least: the comparator's PMOS input pair works there.
* The residual ELD term: C_ESW moves from the code before to VREF, so TOPP - TOPN moves by
* C_e VREF (15 - 2D[n-1]) / C_top, which referred to C_S is -beta DAC(D[n-1]) for
* C_ESW VREF = 0.4 V (C_top - C_S).
*
* Capacitance arithmetic per side (schematic; cap_cmim 1.5 fF/um2 + 0.04 fF/um of perimeter):
*   C_S     = 4 + 2 + 1 + 11.75 C_u                                    = 187.50 fF
*   C_top   = (1 + beta) C_S, beta = 1.52                              = 472.50 fF
*   C_ESW   = 0.4 V x (C_top - C_S) / VREF = 0.4 x 285.00 fF / 1.0 V   = 114.00 fF = 15 C_e
*   comparator input (estimate, see doc/failures/cdac-ctop-estimate.md) ~ 11.5 fF
*   top-plate switch drain (junction 1.4 fF + overlap 1.2 fF, estimate)  ~  3 fF
*   top-plate wiring (estimate, placed in the level above)              ~ 10 fF
*   C_EF    = 472.50 - 187.5 - 114.0 - 11.5 - 3 - 10                  = 146.50 fF
*   beta from the parts = (114.0 + 146.5 + 11.5 + 3 + 10) / 187.5 = 1.520
*   SAR LSB = C_u VREF / C_S = 10 fF x 1.0 V / 187.5 fF = 53.3 mV referred to C_S.
* The comparator input and the wiring are estimates until the core is drawn and extracted; then C_EF
* (not C_ESW) is trimmed so that C_top stays 472.5 fF, and C_ESW x VREF = 0.4 V x (C_top - C_S) holds.
* The wiring estimate stands outside this cell, in ctdsm_sarq and in every bench that places the cdac,
* so that the cell holds drawn devices only.
* benches/cdac_step.sp measures beta and the ELD step on this schematic.
*
* Drivers: every switch gate is driven by a kit cell (sg13g2_stdcell, VDD supply), but the top-plate
* switches', which their bootstrap circuits drive from kit-cell signals (TRKB, TRKT, RS). Reference
* switches: PMOS from VREF (1.0 V, gate at 0: 1.0 V of drive), NMOS to VSS (gate at VDD).

.subckt cdac VDD VSS VREF VINP VINN VLP VLN TRK B3 B2 B1 B0 SU2 SD2 SU1 SD1 SU0 SD0 TOPP TOPN BPD

* ---- sequencing logic (kit cells, VDD supply) ----
* Top-plate switches (bootstrapped, below): TRKB = not TRK (one inv_1, two small NMOS gates) discharges
* their gates one inverter after TRK falls, ahead of T1's transmission gates (three to four): the top
* plates open first. TRKT (TRK through a buf_2) drives each switch's P-node inverter.
XBTT TRKT TRK VDD VSS sg13g2_buf_2
XITB TRKB TRK VDD VSS sg13g2_inv_1
* T1 = TRK delayed one buffer: the C_S bottom-plate transmission gates (V_L) follow T1, so they open
* after the top plates and close after the reference switches have opened.
XBT1 T1 TRK VDD VSS sg13g2_buf_1
XBTG TGN T1 VDD VSS sg13g2_buf_4
XITG TGP T1 VDD VSS sg13g2_inv_4
* RS (reference switches enabled) = not (TRK or T1): RS rises after T1 has fallen, later than the
* transmission gates open (T1 through buf_4): break before make at TRK fall; RS falls as soon as TRK
* rises, and the gates close only after T1 has risen: break before make at TRK rise.
* RS drives 14 kit-gate inputs and the fixed parts' NMOS switches (about 40 fF): buf_8.
XNRS RS0 TRK T1 VDD VSS sg13g2_nor2_2
XBRS RS RS0 VDD VSS sg13g2_buf_8
* BPD: RS through three kit buffers (buf_1, buf_1, buf_2): it follows the bottom-plate drivers (one
* kit gate after RS, then the switch, tau < 40 ps) and rises once the bottom plates have moved; it
* falls with TRK (RS falls as soon as TRK rises).
XDB1 BPD1 RS VDD VSS sg13g2_buf_1
XDB2 BPD2 BPD1 VDD VSS sg13g2_buf_1
XBBP BPD BPD2 VDD VSS sg13g2_buf_2

* ======================== p side (TOPP) ========================
* top-plate switch, bootstrapped (cdac_topsw below)
XTOPP VDD VSS VINP TOPP TRKT TRKB RS cdac_topsw

* C_S group 2: 4 C_u = 40 fF (cap_cmim 5.111 um square: 1.5 fF/um2 x 5.111^2 + 0.16 x 5.111 = 40 fF).
* Track: on V_L through a transmission gate (NMOS 1 um, PMOS 2 um, a few kOhm against 11 ns).
* Convert: VREF, and VSS once SD2 moves it down (monotonic switching: only the side that
* decided high moves). Reference switches NMOS 1.2 um, PMOS 4 um: tau = R_on x 40 fF < 40 ps at ss_cold.
XCP2 TOPP BP2 cap_cmim w=5.111u l=5.111u
XTNP2 BP2 TGN VLP VSS sg13_lv_nmos w=1u l=0.13u
XTPP2 BP2 TGP VLP VDD sg13_lv_pmos w=2u l=0.13u
* PMOS to VREF on while RS and not SD2: nand2b (Y = !(!A_N & B)); NMOS to VSS on while RS and SD2
XGPP2 GPP2 SD2 RS VDD VSS sg13g2_nand2b_1
XGNP2 GNP2 RS SD2 VDD VSS sg13g2_and2_1
XSPP2 BP2 GPP2 VREF VDD sg13_lv_pmos w=4u l=0.13u
XSNP2 BP2 GNP2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* C_S group 1: 2 C_u = 20 fF (cap_cmim 3.599 um square: 1.5 fF/um2 x 3.599^2 + 0.16 x 3.599 = 20 fF).
* Track: on V_L through a transmission gate (NMOS 0.5 um, PMOS 1 um, a few kOhm against 11 ns).
* Convert: VREF, and VSS once SD1 moves it down (monotonic switching: only the side that
* decided high moves). Reference switches NMOS 0.6 um, PMOS 2 um: tau = R_on x 20 fF < 40 ps at ss_cold.
XCP1 TOPP BP1 cap_cmim w=3.599u l=3.599u
XTNP1 BP1 TGN VLP VSS sg13_lv_nmos w=0.5u l=0.13u
XTPP1 BP1 TGP VLP VDD sg13_lv_pmos w=1u l=0.13u
* PMOS to VREF on while RS and not SD1: nand2b (Y = !(!A_N & B)); NMOS to VSS on while RS and SD1
XGPP1 GPP1 SD1 RS VDD VSS sg13g2_nand2b_1
XGNP1 GNP1 RS SD1 VDD VSS sg13g2_and2_1
XSPP1 BP1 GPP1 VREF VDD sg13_lv_pmos w=2u l=0.13u
XSNP1 BP1 GNP1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_S group 0: 1 C_u = 10 fF (cap_cmim 2.529 um square: 1.5 fF/um2 x 2.529^2 + 0.16 x 2.529 = 10 fF).
* Track: on V_L through a transmission gate (NMOS 0.3 um, PMOS 0.6 um, a few kOhm against 11 ns).
* Convert: VREF, and VSS once SD0 moves it down (monotonic switching: only the side that
* decided high moves). Reference switches NMOS 0.3 um, PMOS 1 um: tau = R_on x 10 fF < 40 ps at ss_cold.
XCP0 TOPP BP0 cap_cmim w=2.529u l=2.529u
XTNP0 BP0 TGN VLP VSS sg13_lv_nmos w=0.3u l=0.13u
XTPP0 BP0 TGP VLP VDD sg13_lv_pmos w=0.6u l=0.13u
* PMOS to VREF on while RS and not SD0: nand2b (Y = !(!A_N & B)); NMOS to VSS on while RS and SD0
XGPP0 GPP0 SD0 RS VDD VSS sg13g2_nand2b_1
XGNP0 GNP0 RS SD0 VDD VSS sg13g2_and2_1
XSPP0 BP0 GPP0 VREF VDD sg13_lv_pmos w=1u l=0.13u
XSNP0 BP0 GNP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_S fixed part: 18.75 - 7 = 11.75 C_u = 117.5 fF (cap_cmim 8.797 um square). Track: V_L through a
* transmission gate (NMOS 3 um, PMOS 6 um); convert: VSS (NMOS 3 um, about 0.5 kOhm x 117.5 fF = 60 ps
* at ss_cold, settled well before BPD).
XCPF TOPP BPF cap_cmim w=8.797u l=8.797u
XTNPF BPF TGN VLP VSS sg13_lv_nmos w=3u l=0.13u
XTPPF BPF TGP VLP VDD sg13_lv_pmos w=6u l=0.13u
XSNPF BPF RS VSS VSS sg13_lv_nmos w=3u l=0.13u

* C_ESW bit 3: 8 C_e = 60.8 fF (cap_cmim 6.313 um square). Track: VREF for B3 = 1, VSS for 0;
* convert: VREF. A VREF/VSS inverter (PMOS 2 um, NMOS 0.6 um) whose input is high only in
* track with B3 = 0: nor2(RS, B3).
XGEP3 GEP3 RS B3 VDD VSS sg13g2_nor2_1
XEP3 TOPP EP3 cap_cmim w=6.313u l=6.313u
XEPP3 EP3 GEP3 VREF VDD sg13_lv_pmos w=2u l=0.13u
XENP3 EP3 GEP3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_ESW bit 2: 4 C_e = 30.4 fF (cap_cmim 4.449 um square). Track: VREF for B2 = 1, VSS for 0;
* convert: VREF. A VREF/VSS inverter (PMOS 1 um, NMOS 0.3 um) whose input is high only in
* track with B2 = 0: nor2(RS, B2).
XGEP2 GEP2 RS B2 VDD VSS sg13g2_nor2_1
XEP2 TOPP EP2 cap_cmim w=4.449u l=4.449u
XEPP2 EP2 GEP2 VREF VDD sg13_lv_pmos w=1u l=0.13u
XENP2 EP2 GEP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 1: 2 C_e = 15.2 fF (cap_cmim 3.130 um square). Track: VREF for B1 = 1, VSS for 0;
* convert: VREF. A VREF/VSS inverter (PMOS 0.5 um, NMOS 0.3 um) whose input is high only in
* track with B1 = 0: nor2(RS, B1).
XGEP1 GEP1 RS B1 VDD VSS sg13g2_nor2_1
XEP1 TOPP EP1 cap_cmim w=3.130u l=3.130u
XEPP1 EP1 GEP1 VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENP1 EP1 GEP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 0: 1 C_e = 7.6 fF (cap_cmim 2.198 um square). Track: VREF for B0 = 1, VSS for 0;
* convert: VREF. A VREF/VSS inverter (PMOS 0.5 um, NMOS 0.3 um) whose input is high only in
* track with B0 = 0: nor2(RS, B0).
XGEP0 GEP0 RS B0 VDD VSS sg13g2_nor2_1
XEP0 TOPP EP0 cap_cmim w=2.198u l=2.198u
XEPP0 EP0 GEP0 VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENP0 EP0 GEP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ELDC fixed part to VSS: C_top - C_S - C_ESW - comparator - switch - wire
*   = 472.50 - 187.5 - 114.0 - 11.5 - 3 - 10 = 146.50 fF (cap_cmim 9.829 um square)
XEFP TOPP VSS cap_cmim w=9.829u l=9.829u

* ======================== n side (TOPN) ========================
* top-plate switch, bootstrapped (cdac_topsw below)
XTOPN VDD VSS VINN TOPN TRKT TRKB RS cdac_topsw

* C_S group 2: 4 C_u = 40 fF (cap_cmim 5.111 um square: 1.5 fF/um2 x 5.111^2 + 0.16 x 5.111 = 40 fF).
* Track: on V_L through a transmission gate (NMOS 1 um, PMOS 2 um, a few kOhm against 11 ns).
* Convert: VREF, and VSS once SU2 moves it down (monotonic switching: only the side that
* decided high moves). Reference switches NMOS 1.2 um, PMOS 4 um: tau = R_on x 40 fF < 40 ps at ss_cold.
XCN2 TOPN BN2 cap_cmim w=5.111u l=5.111u
XTNN2 BN2 TGN VLN VSS sg13_lv_nmos w=1u l=0.13u
XTPN2 BN2 TGP VLN VDD sg13_lv_pmos w=2u l=0.13u
* PMOS to VREF on while RS and not SU2: nand2b (Y = !(!A_N & B)); NMOS to VSS on while RS and SU2
XGPN2 GPN2 SU2 RS VDD VSS sg13g2_nand2b_1
XGNN2 GNN2 RS SU2 VDD VSS sg13g2_and2_1
XSPN2 BN2 GPN2 VREF VDD sg13_lv_pmos w=4u l=0.13u
XSNN2 BN2 GNN2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* C_S group 1: 2 C_u = 20 fF (cap_cmim 3.599 um square: 1.5 fF/um2 x 3.599^2 + 0.16 x 3.599 = 20 fF).
* Track: on V_L through a transmission gate (NMOS 0.5 um, PMOS 1 um, a few kOhm against 11 ns).
* Convert: VREF, and VSS once SU1 moves it down (monotonic switching: only the side that
* decided high moves). Reference switches NMOS 0.6 um, PMOS 2 um: tau = R_on x 20 fF < 40 ps at ss_cold.
XCN1 TOPN BN1 cap_cmim w=3.599u l=3.599u
XTNN1 BN1 TGN VLN VSS sg13_lv_nmos w=0.5u l=0.13u
XTPN1 BN1 TGP VLN VDD sg13_lv_pmos w=1u l=0.13u
* PMOS to VREF on while RS and not SU1: nand2b (Y = !(!A_N & B)); NMOS to VSS on while RS and SU1
XGPN1 GPN1 SU1 RS VDD VSS sg13g2_nand2b_1
XGNN1 GNN1 RS SU1 VDD VSS sg13g2_and2_1
XSPN1 BN1 GPN1 VREF VDD sg13_lv_pmos w=2u l=0.13u
XSNN1 BN1 GNN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_S group 0: 1 C_u = 10 fF (cap_cmim 2.529 um square: 1.5 fF/um2 x 2.529^2 + 0.16 x 2.529 = 10 fF).
* Track: on V_L through a transmission gate (NMOS 0.3 um, PMOS 0.6 um, a few kOhm against 11 ns).
* Convert: VREF, and VSS once SU0 moves it down (monotonic switching: only the side that
* decided high moves). Reference switches NMOS 0.3 um, PMOS 1 um: tau = R_on x 10 fF < 40 ps at ss_cold.
XCN0 TOPN BN0 cap_cmim w=2.529u l=2.529u
XTNN0 BN0 TGN VLN VSS sg13_lv_nmos w=0.3u l=0.13u
XTPN0 BN0 TGP VLN VDD sg13_lv_pmos w=0.6u l=0.13u
* PMOS to VREF on while RS and not SU0: nand2b (Y = !(!A_N & B)); NMOS to VSS on while RS and SU0
XGPN0 GPN0 SU0 RS VDD VSS sg13g2_nand2b_1
XGNN0 GNN0 RS SU0 VDD VSS sg13g2_and2_1
XSPN0 BN0 GPN0 VREF VDD sg13_lv_pmos w=1u l=0.13u
XSNN0 BN0 GNN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_S fixed part: 18.75 - 7 = 11.75 C_u = 117.5 fF (cap_cmim 8.797 um square). Track: V_L through a
* transmission gate (NMOS 3 um, PMOS 6 um); convert: VSS (NMOS 3 um, about 0.5 kOhm x 117.5 fF = 60 ps
* at ss_cold, settled well before BPD).
XCNF TOPN BNF cap_cmim w=8.797u l=8.797u
XTNNF BNF TGN VLN VSS sg13_lv_nmos w=3u l=0.13u
XTPNF BNF TGP VLN VDD sg13_lv_pmos w=6u l=0.13u
XSNNF BNF RS VSS VSS sg13_lv_nmos w=3u l=0.13u

* C_ESW bit 3: 8 C_e = 60.8 fF (cap_cmim 6.313 um square). Track: VSS for B3 = 1, VREF for 0
* (the complement); convert: VREF. Inverter input high only in track with B3 = 1:
* nor2b(A = RS, B_N = B3) = !RS & B3.
XGEN3 GEN3 RS B3 VDD VSS sg13g2_nor2b_1
XEN3 TOPN EN3 cap_cmim w=6.313u l=6.313u
XEPN3 EN3 GEN3 VREF VDD sg13_lv_pmos w=2u l=0.13u
XENN3 EN3 GEN3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_ESW bit 2: 4 C_e = 30.4 fF (cap_cmim 4.449 um square). Track: VSS for B2 = 1, VREF for 0
* (the complement); convert: VREF. Inverter input high only in track with B2 = 1:
* nor2b(A = RS, B_N = B2) = !RS & B2.
XGEN2 GEN2 RS B2 VDD VSS sg13g2_nor2b_1
XEN2 TOPN EN2 cap_cmim w=4.449u l=4.449u
XEPN2 EN2 GEN2 VREF VDD sg13_lv_pmos w=1u l=0.13u
XENN2 EN2 GEN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 1: 2 C_e = 15.2 fF (cap_cmim 3.130 um square). Track: VSS for B1 = 1, VREF for 0
* (the complement); convert: VREF. Inverter input high only in track with B1 = 1:
* nor2b(A = RS, B_N = B1) = !RS & B1.
XGEN1 GEN1 RS B1 VDD VSS sg13g2_nor2b_1
XEN1 TOPN EN1 cap_cmim w=3.130u l=3.130u
XEPN1 EN1 GEN1 VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENN1 EN1 GEN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 0: 1 C_e = 7.6 fF (cap_cmim 2.198 um square). Track: VSS for B0 = 1, VREF for 0
* (the complement); convert: VREF. Inverter input high only in track with B0 = 1:
* nor2b(A = RS, B_N = B0) = !RS & B0.
XGEN0 GEN0 RS B0 VDD VSS sg13g2_nor2b_1
XEN0 TOPN EN0 cap_cmim w=2.198u l=2.198u
XEPN0 EN0 GEN0 VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENN0 EN0 GEN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ELDC fixed part to VSS: C_top - C_S - C_ESW - comparator - switch - wire
*   = 472.50 - 187.5 - 114.0 - 11.5 - 3 - 10 = 146.50 fF (cap_cmim 9.829 um square)
XEFN TOPN VSS cap_cmim w=9.829u l=9.829u
.ends cdac

* cdac_topsw: one side's bootstrapped top-plate switch (design-review F1); cdac has two, and
* benches/comp_offset.sp puts the comparator behind the same pair. The main NMOS XTS (W 4 um) has
* its gate G at VIN + k VDD while TRK is high, k = Cb / (Cb + C_G + C_BT) = 0.71 (schematic, tt), so
* its resistance no longer rises toward the top of the input range (with the gate at VDD it was
* 0.70 kOhm at VIN 0.30 V and 11.2 kOhm at 0.50 V at ss_cold; the top plate kept 84 mV of the
* largest D[n-1] step at VIN 0.50 V, benches/top_settle.sp, doc/failures/cdac-top-switch.md).
*   hold (TRK low): XMB holds Cb's bottom BB at VSS (gate RS: from after the top plates have
*     opened until track starts); XMC charges Cb's top BT to VDD (gate G = 0); XMD + XME
*     hold G at VSS (XMD, gate at VDD, splits the up to VIN + VDD across the pair); XMP holds
*     P at VDD, so XMG is off.
*   track: XMK pulls P to BB; XMG puts BT on G; XMI (gate G) puts BB on VIN.
* No gate-source or gate-drain voltage exceeds VDD. XMC and XMG have their bulk (one n-well, a
* few fF more on BT in layout) on BT, the highest node in track. Nine MOSFETs and Cb a side.
* While TRKB has risen and TRKT not yet fallen (one inverter delay) XMG still feeds BT into the
* discharge, and Cb draws a short dip from VIN through XMI (common to both sides).
* Each track Cb takes Cb x VIN from the input pin: about 1.6 uA at 0.5 V, 40 MHz (a 310 kOhm load).
* Junction (drain on TOP, kit formula) about 1.4 fF + overlap 1.2 fF, in the C_top sum of cdac.
.subckt cdac_topsw VDD VSS VIN TOP TRKT TRKB RS
XTS TOP G VIN VSS sg13_lv_nmos w=4u l=0.13u ng=2
* Cb 80 fF (cap_cmim 7.25 um square: 1.5 fF/um2 x 7.25^2 + 0.16 x 7.25 = 80 fF), its bottom plate
* (the larger parasitic) on BB, which is driven; G carries the gates of XTS, XMI and XMC and
* three drains
XCB BT BB cap_cmim w=7.25u l=7.25u
XMC BT G VDD BT sg13_lv_pmos w=1u l=0.13u
XMB BB RS VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI BB G VIN VSS sg13_lv_nmos w=1u l=0.13u
* XMG 0.5 um: G (about 20 fF) charges in well under 1 ns; a wider one feeds more of BT into
* the discharge at TRK's fall
XMG G P BT BT sg13_lv_pmos w=0.5u l=0.13u
XMP P TRKT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMK P TRKT BB VSS sg13_lv_nmos w=0.5u l=0.13u
XMD G VDD GD VSS sg13_lv_nmos w=1u l=0.13u
XME GD TRKB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends cdac_topsw
