* cdac: SAR capacitor DAC with the charge-domain residual ELD compensation (ctdsm)
*
* Per side (p: TOPP, VINP, VLP; n: TOPN, VINN, VLN):
*   C_S   = 18.75 C_u = 187.5 fF (C_u = 10 fF): SAR groups of 4, 2, 1 C_u and a fixed 11.75 C_u, each
*           split into two halves; the mid level is half A at VREF and half B at VSS (no Vcm source).
*   C_ELDC = C_ESW + C_EF: C_ESW = 8-4-2-1 x C_e (C_e = 4.9 fF), each bit split in halves; C_EF fixed
*           to VSS.
* Sequence (docs/blocks.md):
*   TRK high (track): TOPP/TOPN follow VINP/VINN (NMOS switches); C_S bottom plates follow VLP/VLN
*     (transmission gates); C_ESW bottom plates on the p side at VREF for B_i = 1, VSS for 0 (n side
*     the complement). SU/SD are ignored.
*   TRK falls: top plates open first (TRKT, one buffer), then the transmission gates (T1 through a
*     buffer), then every bottom plate goes to the mid level (RS), then BPD rises (RS through three
*     kit buffers). bench cdac_step (schematic): t_bpd_ns = 0.555 (tt), 0.886 (ss_cold), 0.403
*     (ff_hot) from TRK falling at the cdac pin; the bottom plates were within 5% of their final
*     level when BPD rose (tt). The target was 0.3-0.5 ns at tt: 0.555 ns is late (docs/failures).
*   TRK low: SU_k: p-side group k to VREF (both halves), n-side group k to VSS; SD_k: p side to VSS,
*     n side to VREF; neither: mid level.
*
* Capacitance arithmetic per side (schematic; cap_cmim 1.5 fF/um2 + 0.04 fF/um of perimeter):
*   C_S     = 4 + 2 + 1 + 11.75 C_u                                    = 187.50 fF
*   C_top   = (1 + beta) C_S, beta = 0.98                              = 371.25 fF
*   C_ESW   = 0.4 V x (C_top - C_S) / VREF = 0.4 x 183.75 fF / 1.0 V   =  73.50 fF = 15 C_e, C_e = 4.90 fF
*   comparator input (estimate)                                         ~ 11.5 fF
*   top-plate switch drain (junction 1.4 fF + overlap 1.2 fF, estimate)  ~  3 fF
*     (the two together: 14.5 fF, from a tt schematic transient of this cdac with the comparator in
*     reset and C_EF = 80.25 fF: one 20 fF half group stepped by 1.0 V moved TOPP by 54.7 mV, so
*     C_top was 365.6 fF = 187.5 + 73.5 + 80.25 + 10 + 14.4; the comparator's gate capacitance is
*     below the 17 fF first estimated from 2/3 Cox W L because its tail is off in reset)
*   top-plate wiring (Cw element below, estimated wire load)            ~ 10 fF
*   C_EF    = 371.25 - 187.5 - 73.5 - 11.5 - 3 - 10                   =  85.75 fF
*   beta from the parts = (73.5 + 85.75 + 11.5 + 3 + 10) / 187.5 = 183.75 / 187.5 = 0.980
*   C_top from the parts = 187.5 + 183.75 = 371.25 fF; bench cdac_step (schematic, comparator in
*     reset) with C_EF = 85.75 fF: the 20 fF step moved TOPP by 53.90 mV at tt, C_top = 371.1 fF,
*     beta = 0.979 (tt), 0.968 (ss_cold, cap wcs), 0.995 (ff_hot, cap bcs).
*   ELDC check, same bench: code 1000 and V_L = VREF/2 on both sides gave TOPP - TOPN = -13.2 mV
*     after the bottom plates moved (tt), as -2 x 0.5 C_e VREF / C_top = -13.2 mV says; the top
*     plates' common mode moved -9.1 mV (top-plate switch injection).
*   SAR LSB = C_u VREF / C_S = 10 fF x 1.0 V / 187.5 fF = 53.3 mV referred to C_S.
* The comparator input and the wiring are estimates until the core is drawn and extracted; then C_EF
* (not C_ESW) is trimmed so that C_top stays 371 fF, and C_ESW x VREF = 0.4 V x (C_top - C_S) holds.
*
* Drivers: every switch gate is driven by a kit cell (sg13g2_stdcell, VDD supply). The C_S bottom-plate
* halves have separate PMOS (to VREF) and NMOS (to VSS) gates so that both are off while the
* transmission gate to V_L conducts. Reference switches: PMOS from VREF (1.0 V, gate at 0: 1.0 V of
* drive), NMOS to VSS (gate at VDD).

.subckt cdac VDD VSS VREF VINP VINN VLP VLN TRK B3 B2 B1 B0 SU2 SD2 SU1 SD1 SU0 SD0 TOPP TOPN BPD


* ---- sequencing logic (kit cells, VDD supply) ----
* TRKT: top-plate switch gates, straight from TRK (one buf_2): the top plates open first.
XBTT TRKT TRK VDD VSS sg13g2_buf_2
* T1 = TRK delayed one buffer: the C_S bottom-plate transmission gates (V_L) follow T1, so they open
* after the top plates and close after the reference switches have opened.
XBT1 T1 TRK VDD VSS sg13g2_buf_1
XBTG TGN T1 VDD VSS sg13g2_buf_4
XITG TGP T1 VDD VSS sg13g2_inv_4
* RS (reference switches enabled) = not (TRK or T1): RS rises through nor2_2 and buf_8 after T1 has
* fallen, later than the TGs open (T1 through buf_4): break before make at TRK fall; RS falls as
* soon as TRK rises, and the TGs close only after T1 has risen: break before make at TRK rise.
* RS and RSB each drive about 30 kit-gate inputs and the fixed halves' switches (about 60 fF):
* buf_8 / inv_8 keep their edges near 50 ps.
XNRS RS0 TRK T1 VDD VSS sg13g2_nor2_2
XBRS RS RS0 VDD VSS sg13g2_buf_8
XIRS RSB RS0 VDD VSS sg13g2_inv_8
* BPD: RS through three kit buffers (buf_1, buf_1, buf_2): it follows the bottom-plate drivers (one
* kit gate after RS, then the switch, tau < 40 ps) and rises once the bottom plates have moved; it
* falls with TRK (RS falls as soon as TRK rises).
XDB1 BPD1 RS VDD VSS sg13g2_buf_1
XDB2 BPD2 BPD1 VDD VSS sg13g2_buf_1
XBBP BPD BPD2 VDD VSS sg13g2_buf_2


* ======================== p side (TOPP) ========================
* top-plate switch: NMOS, gate at VDD while TRK is high; VIN 0.10..0.50 V leaves 0.58 V of gate drive
* at 1.08 V. W 4 um: about 0.7 kOhm at ss_cold, tau = 0.7 kOhm x 371 fF = 0.26 ns against about
* 11 ns of tracking. Junction (drain on TOPP, kit formula) about 1.4 fF + overlap 1.2 fF.
XTSP TOPP TRKT VINP VSS sg13_lv_nmos w=4u l=0.13u ng=2
* estimated wire load of the top-plate net: about 100 um of metal over the array and to the
* comparator, about 0.1 fF/um
CwTOPP TOPP VSS 10f

* C_S group 2: 4 C_u = 40 fF as two halves of 20 fF (cap_cmim 3.599 um square:
*   1.5 fF/um2 x 3.599^2 + 0.04 fF/um x 4 x 3.599 = 20.00 fF)
* half A: mid level VREF, to VSS on SD2; half B: mid level VSS, to VREF on SU2.
* switches sized for tau = R_on x C_half < 40 ps at ss_cold (NMOS 0.6 um, PMOS 2 um per 20 fF);
* TG to V_L: NMOS 1 um, PMOS 2 um, a few kOhm against 11 ns of tracking.
XCP2A TOPP BP2A cap_cmim w=3.599u l=3.599u
XTNP2A BP2A TGN VLP VSS sg13_lv_nmos w=1u l=0.13u
XTPP2A BP2A TGP VLP VDD sg13_lv_pmos w=2u l=0.13u
XGPP2A GPP2A SD2 RS VDD VSS sg13g2_nand2b_1
XGNP2A GNP2A RS SD2 VDD VSS sg13g2_and2_1
XSPP2A BP2A GPP2A VREF VDD sg13_lv_pmos w=2u l=0.13u
XSNP2A BP2A GNP2A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCP2B TOPP BP2B cap_cmim w=3.599u l=3.599u
XTNP2B BP2B TGN VLP VSS sg13_lv_nmos w=1u l=0.13u
XTPP2B BP2B TGP VLP VDD sg13_lv_pmos w=2u l=0.13u
XGPP2B GPP2B RS SU2 VDD VSS sg13g2_nand2_1
XGNP2B GNP2B RSB SU2 VDD VSS sg13g2_nor2_1
XSPP2B BP2B GPP2B VREF VDD sg13_lv_pmos w=2u l=0.13u
XSNP2B BP2B GNP2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_S group 1: 2 C_u = 20 fF as two halves of 10 fF (cap_cmim 2.529 um square:
*   1.5 fF/um2 x 2.529^2 + 0.04 fF/um x 4 x 2.529 = 10.00 fF)
* half A: mid level VREF, to VSS on SD1; half B: mid level VSS, to VREF on SU1.
* switches sized for tau = R_on x C_half < 40 ps at ss_cold (NMOS 0.3 um, PMOS 1 um per 10 fF);
* TG to V_L: NMOS 0.5 um, PMOS 1 um, a few kOhm against 11 ns of tracking.
XCP1A TOPP BP1A cap_cmim w=2.529u l=2.529u
XTNP1A BP1A TGN VLP VSS sg13_lv_nmos w=0.5u l=0.13u
XTPP1A BP1A TGP VLP VDD sg13_lv_pmos w=1u l=0.13u
XGPP1A GPP1A SD1 RS VDD VSS sg13g2_nand2b_1
XGNP1A GNP1A RS SD1 VDD VSS sg13g2_and2_1
XSPP1A BP1A GPP1A VREF VDD sg13_lv_pmos w=1u l=0.13u
XSNP1A BP1A GNP1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCP1B TOPP BP1B cap_cmim w=2.529u l=2.529u
XTNP1B BP1B TGN VLP VSS sg13_lv_nmos w=0.5u l=0.13u
XTPP1B BP1B TGP VLP VDD sg13_lv_pmos w=1u l=0.13u
XGPP1B GPP1B RS SU1 VDD VSS sg13g2_nand2_1
XGNP1B GNP1B RSB SU1 VDD VSS sg13g2_nor2_1
XSPP1B BP1B GPP1B VREF VDD sg13_lv_pmos w=1u l=0.13u
XSNP1B BP1B GNP1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_S group 0: 1 C_u = 10 fF as two halves of 5 fF (cap_cmim 1.773 um square:
*   1.5 fF/um2 x 1.773^2 + 0.04 fF/um x 4 x 1.773 = 5.00 fF)
* half A: mid level VREF, to VSS on SD0; half B: mid level VSS, to VREF on SU0.
* switches sized for tau = R_on x C_half < 40 ps at ss_cold (NMOS 0.3 um, PMOS 0.5 um per 5 fF);
* TG to V_L: NMOS 0.3 um, PMOS 0.6 um, a few kOhm against 11 ns of tracking.
XCP0A TOPP BP0A cap_cmim w=1.773u l=1.773u
XTNP0A BP0A TGN VLP VSS sg13_lv_nmos w=0.3u l=0.13u
XTPP0A BP0A TGP VLP VDD sg13_lv_pmos w=0.6u l=0.13u
XGPP0A GPP0A SD0 RS VDD VSS sg13g2_nand2b_1
XGNP0A GNP0A RS SD0 VDD VSS sg13g2_and2_1
XSPP0A BP0A GPP0A VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XSNP0A BP0A GNP0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCP0B TOPP BP0B cap_cmim w=1.773u l=1.773u
XTNP0B BP0B TGN VLP VSS sg13_lv_nmos w=0.3u l=0.13u
XTPP0B BP0B TGP VLP VDD sg13_lv_pmos w=0.6u l=0.13u
XGPP0B GPP0B RS SU0 VDD VSS sg13g2_nand2_1
XGNP0B GNP0B RSB SU0 VDD VSS sg13g2_nor2_1
XSPP0B BP0B GPP0B VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XSNP0B BP0B GNP0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_S fixed part: 18.75 - 7 = 11.75 C_u = 117.5 fF as two halves of 58.75 fF (cap_cmim 6.205 um square:
*   1.5 x 6.205^2 + 0.16 x 6.205 = 58.75 fF); half A to VREF, half B to VSS once TRK has fallen.
* switches: NMOS 1.5 um, PMOS 4 um (about 1 kOhm x 59 fF = 60 ps at ss_cold, settled well before BPD);
* TG to V_L: NMOS 3 um, PMOS 6 um.
XCPFA TOPP BPFA cap_cmim w=6.205u l=6.205u
XTNPFA BPFA TGN VLP VSS sg13_lv_nmos w=3u l=0.13u
XTPPFA BPFA TGP VLP VDD sg13_lv_pmos w=6u l=0.13u
XSPPFA BPFA RSB VREF VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCPFB TOPP BPFB cap_cmim w=6.205u l=6.205u
XTNPFB BPFB TGN VLP VSS sg13_lv_nmos w=3u l=0.13u
XTPPFB BPFB TGP VLP VDD sg13_lv_pmos w=6u l=0.13u
XSNPFB BPFB RS VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* C_ESW bit 3: 8 C_e = 39.2 fF as two halves of 19.6 fF (cap_cmim 3.562 um square: 19.60 fF).
* track: both halves at VREF for B3 = 1, at VSS for B3 = 0; convert: half A VREF, half B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.6 um, PMOS 2 um).
XEP3A TOPP EP3A cap_cmim w=3.562u l=3.562u
XGEP3A GEP3A RS B3 VDD VSS sg13g2_nor2_1
XEPP3A EP3A GEP3A VREF VDD sg13_lv_pmos w=2u l=0.13u
XENP3A EP3A GEP3A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XEP3B TOPP EP3B cap_cmim w=3.562u l=3.562u
XGEP3B GEP3B RSB B3 VDD VSS sg13g2_nand2_1
XEPP3B EP3B GEP3B VREF VDD sg13_lv_pmos w=2u l=0.13u
XENP3B EP3B GEP3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_ESW bit 2: 4 C_e = 19.6 fF as two halves of 9.8 fF (cap_cmim 2.503 um square: 9.80 fF).
* track: both halves at VREF for B2 = 1, at VSS for B2 = 0; convert: half A VREF, half B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.3 um, PMOS 1 um).
XEP2A TOPP EP2A cap_cmim w=2.503u l=2.503u
XGEP2A GEP2A RS B2 VDD VSS sg13g2_nor2_1
XEPP2A EP2A GEP2A VREF VDD sg13_lv_pmos w=1u l=0.13u
XENP2A EP2A GEP2A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEP2B TOPP EP2B cap_cmim w=2.503u l=2.503u
XGEP2B GEP2B RSB B2 VDD VSS sg13g2_nand2_1
XEPP2B EP2B GEP2B VREF VDD sg13_lv_pmos w=1u l=0.13u
XENP2B EP2B GEP2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 1: 2 C_e = 9.8 fF as two halves of 4.9 fF (cap_cmim 1.755 um square: 4.90 fF).
* track: both halves at VREF for B1 = 1, at VSS for B1 = 0; convert: half A VREF, half B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.3 um, PMOS 0.5 um).
XEP1A TOPP EP1A cap_cmim w=1.755u l=1.755u
XGEP1A GEP1A RS B1 VDD VSS sg13g2_nor2_1
XEPP1A EP1A GEP1A VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENP1A EP1A GEP1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEP1B TOPP EP1B cap_cmim w=1.755u l=1.755u
XGEP1B GEP1B RSB B1 VDD VSS sg13g2_nand2_1
XEPP1B EP1B GEP1B VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENP1B EP1B GEP1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 0: 1 C_e = 4.9 fF as two halves of 2.45 fF (cap_cmim 1.226 um square: 2.45 fF).
* track: both halves at VREF for B0 = 1, at VSS for B0 = 0; convert: half A VREF, half B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.3 um, PMOS 0.5 um).
XEP0A TOPP EP0A cap_cmim w=1.226u l=1.226u
XGEP0A GEP0A RS B0 VDD VSS sg13g2_nor2_1
XEPP0A EP0A GEP0A VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENP0A EP0A GEP0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEP0B TOPP EP0B cap_cmim w=1.226u l=1.226u
XGEP0B GEP0B RSB B0 VDD VSS sg13g2_nand2_1
XEPP0B EP0B GEP0B VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENP0B EP0B GEP0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ELDC fixed part to VSS: C_top - C_S - C_ESW - comparator - switch - wire
*   = 371.25 - 187.5 - 73.5 - 11.5 - 3 - 10 = 85.75 fF; drawn 85.75 fF (cap_cmim 7.508 um square: 85.75 fF)
XEFP TOPP VSS cap_cmim w=7.508u l=7.508u

* ======================== n side (TOPN) ========================
* top-plate switch: NMOS, gate at VDD while TRK is high; VIN 0.10..0.50 V leaves 0.58 V of gate drive
* at 1.08 V. W 4 um: about 0.7 kOhm at ss_cold, tau = 0.7 kOhm x 371 fF = 0.26 ns against about
* 11 ns of tracking. Junction (drain on TOPN, kit formula) about 1.4 fF + overlap 1.2 fF.
XTSN TOPN TRKT VINN VSS sg13_lv_nmos w=4u l=0.13u ng=2
* estimated wire load of the top-plate net: about 100 um of metal over the array and to the
* comparator, about 0.1 fF/um
CwTOPN TOPN VSS 10f

* C_S group 2: 4 C_u = 40 fF as two halves of 20 fF (cap_cmim 3.599 um square:
*   1.5 fF/um2 x 3.599^2 + 0.04 fF/um x 4 x 3.599 = 20.00 fF)
* half A: mid level VREF, to VSS on SU2; half B: mid level VSS, to VREF on SD2.
* switches sized for tau = R_on x C_half < 40 ps at ss_cold (NMOS 0.6 um, PMOS 2 um per 20 fF);
* TG to V_L: NMOS 1 um, PMOS 2 um, a few kOhm against 11 ns of tracking.
XCN2A TOPN BN2A cap_cmim w=3.599u l=3.599u
XTNN2A BN2A TGN VLN VSS sg13_lv_nmos w=1u l=0.13u
XTPN2A BN2A TGP VLN VDD sg13_lv_pmos w=2u l=0.13u
XGPN2A GPN2A SU2 RS VDD VSS sg13g2_nand2b_1
XGNN2A GNN2A RS SU2 VDD VSS sg13g2_and2_1
XSPN2A BN2A GPN2A VREF VDD sg13_lv_pmos w=2u l=0.13u
XSNN2A BN2A GNN2A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCN2B TOPN BN2B cap_cmim w=3.599u l=3.599u
XTNN2B BN2B TGN VLN VSS sg13_lv_nmos w=1u l=0.13u
XTPN2B BN2B TGP VLN VDD sg13_lv_pmos w=2u l=0.13u
XGPN2B GPN2B RS SD2 VDD VSS sg13g2_nand2_1
XGNN2B GNN2B RSB SD2 VDD VSS sg13g2_nor2_1
XSPN2B BN2B GPN2B VREF VDD sg13_lv_pmos w=2u l=0.13u
XSNN2B BN2B GNN2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_S group 1: 2 C_u = 20 fF as two halves of 10 fF (cap_cmim 2.529 um square:
*   1.5 fF/um2 x 2.529^2 + 0.04 fF/um x 4 x 2.529 = 10.00 fF)
* half A: mid level VREF, to VSS on SU1; half B: mid level VSS, to VREF on SD1.
* switches sized for tau = R_on x C_half < 40 ps at ss_cold (NMOS 0.3 um, PMOS 1 um per 10 fF);
* TG to V_L: NMOS 0.5 um, PMOS 1 um, a few kOhm against 11 ns of tracking.
XCN1A TOPN BN1A cap_cmim w=2.529u l=2.529u
XTNN1A BN1A TGN VLN VSS sg13_lv_nmos w=0.5u l=0.13u
XTPN1A BN1A TGP VLN VDD sg13_lv_pmos w=1u l=0.13u
XGPN1A GPN1A SU1 RS VDD VSS sg13g2_nand2b_1
XGNN1A GNN1A RS SU1 VDD VSS sg13g2_and2_1
XSPN1A BN1A GPN1A VREF VDD sg13_lv_pmos w=1u l=0.13u
XSNN1A BN1A GNN1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCN1B TOPN BN1B cap_cmim w=2.529u l=2.529u
XTNN1B BN1B TGN VLN VSS sg13_lv_nmos w=0.5u l=0.13u
XTPN1B BN1B TGP VLN VDD sg13_lv_pmos w=1u l=0.13u
XGPN1B GPN1B RS SD1 VDD VSS sg13g2_nand2_1
XGNN1B GNN1B RSB SD1 VDD VSS sg13g2_nor2_1
XSPN1B BN1B GPN1B VREF VDD sg13_lv_pmos w=1u l=0.13u
XSNN1B BN1B GNN1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_S group 0: 1 C_u = 10 fF as two halves of 5 fF (cap_cmim 1.773 um square:
*   1.5 fF/um2 x 1.773^2 + 0.04 fF/um x 4 x 1.773 = 5.00 fF)
* half A: mid level VREF, to VSS on SU0; half B: mid level VSS, to VREF on SD0.
* switches sized for tau = R_on x C_half < 40 ps at ss_cold (NMOS 0.3 um, PMOS 0.5 um per 5 fF);
* TG to V_L: NMOS 0.3 um, PMOS 0.6 um, a few kOhm against 11 ns of tracking.
XCN0A TOPN BN0A cap_cmim w=1.773u l=1.773u
XTNN0A BN0A TGN VLN VSS sg13_lv_nmos w=0.3u l=0.13u
XTPN0A BN0A TGP VLN VDD sg13_lv_pmos w=0.6u l=0.13u
XGPN0A GPN0A SU0 RS VDD VSS sg13g2_nand2b_1
XGNN0A GNN0A RS SU0 VDD VSS sg13g2_and2_1
XSPN0A BN0A GPN0A VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XSNN0A BN0A GNN0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCN0B TOPN BN0B cap_cmim w=1.773u l=1.773u
XTNN0B BN0B TGN VLN VSS sg13_lv_nmos w=0.3u l=0.13u
XTPN0B BN0B TGP VLN VDD sg13_lv_pmos w=0.6u l=0.13u
XGPN0B GPN0B RS SD0 VDD VSS sg13g2_nand2_1
XGNN0B GNN0B RSB SD0 VDD VSS sg13g2_nor2_1
XSPN0B BN0B GPN0B VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XSNN0B BN0B GNN0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_S fixed part: 18.75 - 7 = 11.75 C_u = 117.5 fF as two halves of 58.75 fF (cap_cmim 6.205 um square:
*   1.5 x 6.205^2 + 0.16 x 6.205 = 58.75 fF); half A to VREF, half B to VSS once TRK has fallen.
* switches: NMOS 1.5 um, PMOS 4 um (about 1 kOhm x 59 fF = 60 ps at ss_cold, settled well before BPD);
* TG to V_L: NMOS 3 um, PMOS 6 um.
XCNFA TOPN BNFA cap_cmim w=6.205u l=6.205u
XTNNFA BNFA TGN VLN VSS sg13_lv_nmos w=3u l=0.13u
XTPNFA BNFA TGP VLN VDD sg13_lv_pmos w=6u l=0.13u
XSPNFA BNFA RSB VREF VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCNFB TOPN BNFB cap_cmim w=6.205u l=6.205u
XTNNFB BNFB TGN VLN VSS sg13_lv_nmos w=3u l=0.13u
XTPNFB BNFB TGP VLN VDD sg13_lv_pmos w=6u l=0.13u
XSNNFB BNFB RS VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* C_ESW bit 3: 8 C_e = 39.2 fF as two halves of 19.6 fF (cap_cmim 3.562 um square: 19.60 fF).
* track: both halves at VSS for B3 = 1, at VREF for B3 = 0 (the complement); convert: A VREF, B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.6 um, PMOS 2 um).
XEN3A TOPN EN3A cap_cmim w=3.562u l=3.562u
XGEN3A GEN3A RSB B3 VDD VSS sg13g2_and2_1
XEPN3A EN3A GEN3A VREF VDD sg13_lv_pmos w=2u l=0.13u
XENN3A EN3A GEN3A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XEN3B TOPN EN3B cap_cmim w=3.562u l=3.562u
XGEN3B GEN3B B3 RSB VDD VSS sg13g2_nand2b_1
XEPN3B EN3B GEN3B VREF VDD sg13_lv_pmos w=2u l=0.13u
XENN3B EN3B GEN3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* C_ESW bit 2: 4 C_e = 19.6 fF as two halves of 9.8 fF (cap_cmim 2.503 um square: 9.80 fF).
* track: both halves at VSS for B2 = 1, at VREF for B2 = 0 (the complement); convert: A VREF, B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.3 um, PMOS 1 um).
XEN2A TOPN EN2A cap_cmim w=2.503u l=2.503u
XGEN2A GEN2A RSB B2 VDD VSS sg13g2_and2_1
XEPN2A EN2A GEN2A VREF VDD sg13_lv_pmos w=1u l=0.13u
XENN2A EN2A GEN2A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEN2B TOPN EN2B cap_cmim w=2.503u l=2.503u
XGEN2B GEN2B B2 RSB VDD VSS sg13g2_nand2b_1
XEPN2B EN2B GEN2B VREF VDD sg13_lv_pmos w=1u l=0.13u
XENN2B EN2B GEN2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 1: 2 C_e = 9.8 fF as two halves of 4.9 fF (cap_cmim 1.755 um square: 4.90 fF).
* track: both halves at VSS for B1 = 1, at VREF for B1 = 0 (the complement); convert: A VREF, B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.3 um, PMOS 0.5 um).
XEN1A TOPN EN1A cap_cmim w=1.755u l=1.755u
XGEN1A GEN1A RSB B1 VDD VSS sg13g2_and2_1
XEPN1A EN1A GEN1A VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENN1A EN1A GEN1A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEN1B TOPN EN1B cap_cmim w=1.755u l=1.755u
XGEN1B GEN1B B1 RSB VDD VSS sg13g2_nand2b_1
XEPN1B EN1B GEN1B VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENN1B EN1B GEN1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ESW bit 0: 1 C_e = 4.9 fF as two halves of 2.45 fF (cap_cmim 1.226 um square: 2.45 fF).
* track: both halves at VSS for B0 = 1, at VREF for B0 = 0 (the complement); convert: A VREF, B VSS.
* driver: one kit gate drives both devices of a VREF/VSS inverter (NMOS 0.3 um, PMOS 0.5 um).
XEN0A TOPN EN0A cap_cmim w=1.226u l=1.226u
XGEN0A GEN0A RSB B0 VDD VSS sg13g2_and2_1
XEPN0A EN0A GEN0A VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENN0A EN0A GEN0A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEN0B TOPN EN0B cap_cmim w=1.226u l=1.226u
XGEN0B GEN0B B0 RSB VDD VSS sg13g2_nand2b_1
XEPN0B EN0B GEN0B VREF VDD sg13_lv_pmos w=0.5u l=0.13u
XENN0B EN0B GEN0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* C_ELDC fixed part to VSS: C_top - C_S - C_ESW - comparator - switch - wire
*   = 371.25 - 187.5 - 73.5 - 11.5 - 3 - 10 = 85.75 fF; drawn 85.75 fF (cap_cmim 7.508 um square: 85.75 fF)
XEFN TOPN VSS cap_cmim w=7.508u l=7.508u
.ends cdac
