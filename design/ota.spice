* ota: two-stage, feedforward-compensated, fully differential OTA of the ctdsm loop filter.
*
* Topology (after the feedforward OTA of Shi et al., "A 3.7-mW 12.5-MHz 81-dB SNDR 4th-Order CT DSM
* With Single-OTA and 2nd-Order Noise-Shaping SAR", IEEE OJ-SSCS, Fig. 12):
*   stage 1   PMOS pair (inputs at the 0.36 V virtual ground), NMOS loads; CMFB1 by resistive sense:
*             the midpoint m1 of two rppd strings between the stage-1 outputs drives the load gates.
*             0.4 pF across each string keeps CMFB1 a one-pole, diode-like loop; 0.8 pF between the
*             outputs (invisible to the CM) completes the first stage's dominant capacitance.
*   stage 2   NMOS common source, gate on the stage-1 outputs.
*   feed-fwd  PMOS pair from the inputs straight to the outputs (crossed, so that it adds in phase
*             with the two-stage path); above the pole-zero doublet at gm1*gm5/(gmf*C1) the OTA is a
*             single gmf into the load, which sets the unity-gain frequency and the phase margin.
*   CMFB2     output CM sensed by rppd dividers (0.6 of the outputs' mean, so the error amplifier's
*             PMOS gates sit at 0.30 V and its tail keeps headroom at 1.08 V, -40 C), compared with
*             0.3*VREF from an rppd divider of VREF (so V_OCM = 0.5*VREF); the error amplifier's
*             diode-plus-current-source loads drive NMOS sinks on the outputs.
* Power-down: every current in the OTA comes from the bias lines (PMOS tails on VBP, NMOS sinks
* on VBN); PD high parks VBP at VDD and VBN at VSS in the bias cell, and the PMOS switch XMSW opens
* the VREF divider.
*
* The cell is written as a wrapper around ota_core so that each common-mode loop closes at the
* wrapper's level (M1 to M1G, S to SG): benches/ota_loop.sp opens them there, in a bench copy of the
* same core, to measure each loop gain. The wrapper adds no device.
*
* Sizing from gm/ID (tables/gmid_*_tt.csv and sweeps at W = 10 um; operating points from
* benches/ota_loop.sp, schematic, tt unless stated). Unit current: the bias cell's PMOS unit
* (w=30u l=0.5u) carries 15 uA at tt, 9 uA at ss_cold, 27 uA at ff_hot (constant-gm bias).
* Gain and headroom at the hot corners (design-review F2; doc/failures/ota-gain-hot.md): the
* unit is 3x as wide as in the first cut (gm/ID 17, not 12: less Vdsat in every tail),
* the feedforward pair sits on VDD's well, and the input pair is wider; A0 48.5 -> 52.2 dB tt,
* 43.9 -> 48.3 dB ff_hot, with the same 20 transistors.
.subckt ota VDD VSS PD VREF INP INN OUTP OUTN VBP VBN
XC VDD VSS PD VREF INP INN OUTP OUTN VBP VBN m1 m1 s s ota_core
.ends ota

.subckt ota_core VDD VSS PD VREF INP INN OUTP OUTN VBP VBN M1 M1G S SG
* ---- stage 1 ----
* tail: 9 units of the bias cell's PMOS (w=30u l=0.5u): 137 uA; gm/ID 17; 180 mV from the edge of
* saturation at ss_cold
XMT1 t1 VBP VDD VDD sg13_lv_pmos w=30u l=0.5u m=9
* input pair, bulk on its own source (no body effect: about 40 mV more tail headroom at ss_cold):
* gm/ID 22 at 69 uA each -> gm1 = 1.50 mS (1.13 mS at w=100u), gm/gds 117; L = 0.5 um. The width is
* stage-1 gain (100u -> 200u gave +1.5 to +1.7 dB of A0, 200u -> 280u +0.6 to +0.8 dB) for a lower
* loop unity-gain frequency (with the feedforward pair's L below: 119 -> 76 MHz tt, 98 -> 62 MHz
* ss_cold)
XM1P a1 INP t1 t1 sg13_lv_pmos w=280u l=0.5u ng=28
XM1N b1 INN t1 t1 sg13_lv_pmos w=280u l=0.5u ng=28
* loads: gm/ID 10.6 at 70 uA, so that the stage-1 output CM (= their Vgs: 0.39 V tt, 0.41 V
* ss_cold, 0.40 V ff_hot) leaves the input pair 0.35 V of Vds at tt. L = 1 um (gm/gds 26), not longer:
* their gate charge is drawn through the bypass caps at power-up, and with L = 4 um (2.2 pF of
* gate) it held the stage-1 CM 0.2 V high for microseconds (doc/failures/ota-wakeup-cm.md); at
* L = 2 um (+1.5 dB of A0) the output CM came within 10 mV only 0.44-0.53 us after PD, at
* L = 1.5 um 0.38-0.46 us, against the 0.5 us of reset: not taken (doc/failures/ota-gain-hot.md)
XM3 a1 M1G VSS VSS sg13_lv_nmos w=15u l=1u ng=2
XM4 b1 M1G VSS VSS sg13_lv_nmos w=15u l=1u ng=2
* CMFB1 resistive sense: 300 kOhm a side (rppd w=0.5u, l = (300000-140)/507.8 = 590.5 um);
* 1/(R*I) = 0.05 beside the devices' gds/ID of 0.2 and 0.4
XRS1 a1 M1 VSS rppd w=0.5u l=590.5u b=0
XRS2 b1 M1 VSS rppd w=0.5u l=590.5u b=0
* bypass, 0.4 pF across each string (16.28 um square: 1.5f*16.28^2 + 0.08f*32.6 = 400 fF), about
* 6x the 0.14 pF of load gates, so M1 follows the CM of a1/b1 (CMFB1 phase margin about 80 deg),
* and its relaxation after power-up, 150 kOhm * 0.9 pF = 0.14 us, is short
XCS1 a1 M1 cap_cmim w=16.28u l=16.28u
XCS2 b1 M1 cap_cmim w=16.28u l=16.28u
* 0.8 pF between a1 and b1 (23.0 um square, 797 fF): with the bypass caps, 2 pF a side for the
* differential signal; sets the doublet gm1*gm5/(gmf*C) near 25 MHz, under the loop's unity-gain
* frequency
XC1D a1 b1 cap_cmim w=23.0u l=23.0u
* ---- stage 2 ----
* common source, same L as the loads and 3/4 of their W: 51 uA, a fixed share of theirs;
* gm/ID 10.7, gm5 = 0.54 mS, gm/gds 29 at Vds 0.5 V; Vdsat 0.17 V leaves 0.18 V at the lowest
* output (0.35 V, for +-0.3 V differential)
XM5P OUTP a1 VSS VSS sg13_lv_nmos w=11.2u l=1u ng=2
XM5N OUTN b1 VSS VSS sg13_lv_nmos w=11.2u l=1u ng=2
* ---- feedforward transconductor ----
* tail: 12 units, 178 uA; 85 mV from the edge of saturation at ss_cold, 69 mV at sf, 1.08 V,
* 125 C, 53 mV there with rppd bcs (the smallest margins of this device)
XMTF tf VBP VDD VDD sg13_lv_pmos w=30u l=0.5u m=12
* gm/ID 12 at 89 uA each -> gmf = 1.10 mS; with the filter's loads the DM loop crosses 0 dB near
* 76 MHz (62 MHz ss_cold). L = 1 um for gm/gds 95 (66 at 0.7 um). Bulk on VDD, not on tf: the
* pair's drains sit at V_OCM = 0.5 V, above its gates at 0.36 V, so its Vds is Vsg - 0.14 V; at
* 125 C (low Vth) its source bulk left it 60 mV from the edge of saturation at zero output and in
* triode at the V_L peak (incremental gain 76 % at +-150 mV, ff, 1.08 V, 125 C). The body effect
* raises Vsg by some 50 mV, which the wider tail units give back to XMTF.
* It also supplies the stage-2 current: 89 uA = 50 (M5) + 38 (MC); the 38 uA of the sinks is what
* the CMFB can take away to pull the outputs up at power-up
XMFP OUTN INP tf VDD sg13_lv_pmos w=120u l=1u ng=8
XMFN OUTP INN tf VDD sg13_lv_pmos w=120u l=1u ng=8
* ---- CMFB2: output CM sense ----
* 400 kOhm from each output (two rppd of 200 kOhm, l = (200000-140)/507.8 = 393.6 um) to S,
* 300 kOhm (l = 590.5 um) from S to VSS: V(S) = V_OCM * 300/(300+200) = 0.6 V_OCM; 2.5 uS a side
* beside the outputs' 50 uS of gds
XRA1A OUTP ra1 VSS rppd w=0.5u l=393.6u b=0
XRA1B ra1 S VSS rppd w=0.5u l=393.6u b=0
XRA2A OUTN ra2 VSS rppd w=0.5u l=393.6u b=0
XRA2B ra2 S VSS rppd w=0.5u l=393.6u b=0
XRB S VSS VSS rppd w=0.5u l=590.5u b=0
* 70 fF across each upper string (6.78 um square) compensate the divider against the error
* amplifier's gate (about 90 fF): 400k*70f ~ 300k*90f
XCA1 OUTP S cap_cmim w=6.78u l=6.78u
XCA2 OUTN S cap_cmim w=6.78u l=6.78u
* ---- CMFB2: error amplifier ----
* tail: 2 units, 31 uA
XMTE te VBP VDD VDD sg13_lv_pmos w=30u l=0.5u m=2
* PMOS pair at gm/ID 19 (16 uA each, gm 0.30 mS), gates at 0.30 V, bulk on source
XME1 d1 SG te te sg13_lv_pmos w=40u l=0.5u ng=4
XME2 cm2 ref te te sg13_lv_pmos w=40u l=0.5u ng=4
* loads: an NMOS current source from VBN takes 9 of the 15 uA (w=10.4u l=2u against the bias
* cell's w=20u l=2u diode at the unit current) and a diode the other 6 uA, so the diode's gm
* (0.08 mS) is a third of the pair's; the diode's Vgs (0.34 V) keeps XME2 in saturation at ff_hot.
* w=4.7u (6.6u in the first cut), with the sinks' w=20u (28u): the sinks then need a higher gate
* voltage for their current, and the diode keeps 77 mV of saturation margin at ff_hot and 67 mV
* at ff, 1.08 V, 125 C (47 mV there at 6.6u/28u: doc/failures/ota-gain-hot.md). L = 2 um as the
* sinks, for their gm/gds of 37
XMB1 d1 VBN VSS VSS sg13_lv_nmos w=10.4u l=2u
XMB2 cm2 VBN VSS VSS sg13_lv_nmos w=10.4u l=2u
XMD1 d1 d1 VSS VSS sg13_lv_nmos w=4.7u l=2u
XMD2 cm2 cm2 VSS VSS sg13_lv_nmos w=4.7u l=2u
* output sinks, mirror about 1:4.3 of the diode: 38 uA nominal each (89 - 50 uA), gm/ID 11.7;
* output CM 0.502 V tt, 0.497 V ss_cold, 0.513 V ff_hot (.op in the ota_loop set-up). Narrower
* still (14u, diode 3.3u) lifted the gate node to 0.43 V at sf, 1.08 V, 125 C and put XME2 in
* triode (41 mV, output CM 26 mV high): not taken
XMCP OUTP cm2 VSS VSS sg13_lv_nmos w=20u l=2u ng=2
XMCN OUTN cm2 VSS VSS sg13_lv_nmos w=20u l=2u ng=2
* ---- CM reference 0.3*VREF ----
* PMOS switch, open at PD high (gate above its source at VREF); Ron about 0.7 kOhm against 500 kOhm
XMSW vr PD VREF VDD sg13_lv_pmos w=4u l=0.13u
* 350 kOhm over 150 kOhm: l = (350000-140)/507.8 = 689.0 um and (150000-140)/507.8 = 295.1 um;
* 2 uA from VREF
XRT vr ref VSS rppd w=0.5u l=689.0u b=0
XRBT ref VSS VSS rppd w=0.5u l=295.1u b=0
.ends ota_core
