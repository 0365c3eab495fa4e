* comparator: double-tail dynamic comparator with ready detector (ctdsm SAR quantizer)
*
* Topology: Schinkel double-tail latch, flipped for a PMOS input pair because the input common mode
* is 0.30 V (the CDAC top plates follow VIN). Reference: W. Shi et al., IEEE OJ-SSCS, Fig. 13.
*   stage 1: PMOS tail MT1 (on while CK high), PMOS pair M1/M2, NMOS resets MR1/MR2 hold the
*            integrating nodes DIP/DIN at VSS while CK is low. In evaluation DIP/DIN rise; the side
*            whose input is lower charges faster.
*   stage 2: cross-coupled inverters (MN3/MN4, MP3/MP4) with NMOS tail MT2 (on while CK high);
*            PMOS MP5/MP6, gated by DIN/DIP, hold the latch nodes XP/XN at VDD in reset and carry the
*            stage-1 difference into the latch as DIP/DIN rise.
*   INP > INN: M2 (gate INN) conducts more, DIN rises first, MP5 (gate DIN) lets go of XP first,
*   XP falls: OUTP = not XP = 1.
*   ready: RDY = XOR(OUTP, OUTN). Both outputs are low in reset (RDY = 0). Near a zero input XP and
*   XN fall together and hang near mid-rail, so OUTP and OUTN both rise part way; RDY stays low until
*   one output is high and the other back low, which happens only once the latch has decided. (A
*   NAND of XP and XN rose on that common fall: doc/failures/comparator-ready-early.md.)
*   CK low: DIP = DIN = 0, XP = XN = VDD, OUTP = OUTN = RDY = 0.
* Outputs through kit cells (inv_2; xor2_1 and buf_2): full swing. OUTP and OUTN each drive a
* kit-cell input (~5 fF); RDY drives the logic's RDY pins through a buf_2.
* XP and XN each drive one inv_2 alone; OUTP and OUTN each drive one xor2 A pin and one B pin (with a
* dummy xor2), so the ready detector adds no systematic offset.
*
* Sizes (schematic; gm/ID and offset arithmetic):
*   input pair: sg13_lv_pmos delvto sigma = 2.2 mV um / sqrt(W L) per device (kit mismatch lib);
*     W 8 um, L 0.4 um (W L = 3.2 um2): 1.23 mV per device, 1.74 mV for the pair; the absolute
*     L sigma (2 nm) adds about 0.5 mV through the L dependence. L 0.4 um, not minimum, also keeps
*     the short-channel Vt roll-off out of the offset.
*   stage 2 referred to the input (schematic runs at tt, 1.08 V, a 10 mV source in series with one
*     gate, comp_offset's ramp widened to +-60 mV in 2 mV steps): the latch NMOS MN3/MN4 move the
*     threshold by about 0.4 x their own offset, MP5/MP6 by about 0.2 x. Latch NMOS W 3 um, L 0.4 um:
*     sigma 3.9 mV um / sqrt(1.2 um2) = 3.6 mV each, 2.0 mV for the pair at the input; MP5/MP6 W 6 um:
*     2.5 mV each, 0.7 mV at the input. Estimate for the whole: about 2.8 mV (3 mV by design).
*     (A first cut with a minimum-size latch, MP5/MP6 W 1.5 um and an 8 um tail had the latch NMOS
*     at 3.2 x: sigma about 35 mV; see doc/failures/comparator-latch-offset.md.)
*   input capacitance: first estimated as 2/3 Cox W L + overlap, about 17 fF per input; the CDAC's
*     C_top check (cdac.spice header) puts it near 11.5 fF with the comparator in reset.
*   tail MT1: W 2 um L 0.13 um: it limits the stage-1 current so that the pair works at a higher
*     gm/ID and DIP/DIN rise slower; the stage-1 gain (about the trip level of MP5/MP6 x gm/ID) then
*     outweighs the latch's mismatch.
*   resets MR1/MR2: W 1 um, minimum L: reset DIP/DIN (about 12 fF) in well under 0.2 ns.
*   stage 2: MP5/MP6 W 6 um (they must hold XP/XN against the latch until DIP/DIN have moved apart,
*     and reset XP/XN fast); latch NMOS W 3 um L 0.4 um (offset, above), PMOS W 1 um; tail MT2 W 4 um.
* Junction areas: the kit's sg13_lv subcircuits compute as/ad from w and ng; the pair's shared source
*   strip is given explicitly below.

.subckt comparator VDD VSS INP INN CK OUTP OUTN RDY

* clock buffering: CKB (active-low tail and reset gates of stage 1), CKD (stage-2 tail), both from
* kit inverters so that the comparator presents one kit-cell input on CK.
XICK1 CKB CK VDD VSS sg13g2_inv_2
XICK2 CKD CKB VDD VSS sg13g2_inv_2

* stage 1
XMT1 S1 CKB VDD VDD sg13_lv_pmos w=2u l=0.13u
* input pair, ng = 2 each, drawn interleaved (S A D A S B D B S): the middle source strip is shared.
* Per device: drain 4 um x 0.38 um = 1.52e-12 m2; source (0.34 + 0.38/2) um x 4 um = 2.12e-12 m2,
* ps 13.1 um: given explicitly (equal to the kit's own formula for ng = 2).
XM1 DIP INP S1 VDD sg13_lv_pmos w=8u l=0.4u ng=2 as=2.12e-12 ps=13.06e-6 ad=1.52e-12 pd=8.76e-6
XM2 DIN INN S1 VDD sg13_lv_pmos w=8u l=0.4u ng=2 as=2.12e-12 ps=13.06e-6 ad=1.52e-12 pd=8.76e-6
XMR1 DIP CKB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMR2 DIN CKB VSS VSS sg13_lv_nmos w=1u l=0.13u

* stage 2: latch with NMOS tail; MP5/MP6 reset XP/XN to VDD and take the stage-1 difference
XMT2 T2 CKD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN3 XP XN T2 VSS sg13_lv_nmos w=3u l=0.4u
XMN4 XN XP T2 VSS sg13_lv_nmos w=3u l=0.4u
XMP3 XP XN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP4 XN XP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP5 XP DIN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMP6 XN DIP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* outputs and ready detector (kit cells)
XIOP OUTP XP VDD VSS sg13g2_inv_2
XION OUTN XN VDD VSS sg13g2_inv_2
* ready: RDY rises only once the losing output is below the NMOS threshold (xor's series NMOS off)
XRDY RDYX OUTP OUTN VDD VSS sg13g2_xor2_1
* RDY driver: sharp edge into the logic's pins
XRDB RDY RDYX VDD VSS sg13g2_buf_2
* dummy xor2 with the inputs swapped: the kit xor2's A and B pins differ (stack position), so the
* dummy gives OUTP and OUTN the same load; its output is left unloaded
XRDYD RDYD OUTN OUTP VDD VSS sg13g2_xor2_1
.ends comparator
