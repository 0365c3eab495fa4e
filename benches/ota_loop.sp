ota_loop: the OTA with its bias, inside the loop filter (sab), with the filter's real loads
* Small-signal stability of every feedback loop of the OTA, measured in place by Tian's method
* (Tian et al., "Striving for small-signal stability", 2001): a series voltage injection and a shunt
* current injection at the same break point, two .ac runs, and
*     Tv = -v(return side)/v(forward side)   (voltage run)
*     Ti =  i(into return side)/i(into forward side)   (current run)
*     T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* which is the exact loop gain whatever the impedances on either side of the break.
*
* Loops:
*   DM   broken between the filter's virtual grounds XP/XN and the OTA inputs INP/INN (bench wires).
*   CMFB1 (stage 1, resistive sense) and CMFB2 (stage 2, error amplifier) close inside the cell ota,
*        which is ota_core with its ports M1 = M1G and S = SG tied. A second copy of the circuit here
*        (bias, sab, loads, supplies of its own) uses ota_core with those two joints opened by the
*        same probes: between the sense midpoint M1 and the stage-1 load gates M1G, and between the
*        sense divider S and the error amplifier's gate SG. Its DC point equals the first copy's.
*
* Loads, per side: R_IN (5 kOhm, in sab) from a 0.30 V source; the RDAC as 12.5 kOhm of rppd to 0.5 V;
* the C_S bottom plates at each Y: 190 fF of cap_cmim plus some 20 fF of bottom-plate switch
* junctions and wiring, estimated as a plain 210 fF.
*
* Prints: pm_deg, cm_pm_deg (worst of CMFB1 and CMFB2), gbw_mhz (unity-gain frequency of the DM loop
* gain), a0_db (OTA differential gain OUTP-OUTN over INP-INN at 1 kHz, read in the voltage run,
* with the filter's loads), p_mw (bias and OTA, from VDD and VREF), sat_margin_mv, and
* gain_vlpk_pct (design-review F2): the OTA's incremental differential gain at 1 kHz with its output
* held at +150 mV and at -150 mV differential (the V_L peak), in % of the same gain at zero
* differential output; the worse sign. A DC differential input (VDIF, mirrored by EDIF) through R_IN
* sets the output: a dc sweep finds the input for each sign, and an .ac at that point reads the gain.
* Phase margin: 180 deg + the loop gain's phase at its last 0 dB crossing, wrapped into (-270, 90].

VDD vdd 0 {vdd}
VREF vref 0 {vref}
VPD pd 0 0
VRST rst 0 0
VIN vin 0 0.3
* differential DC input of the first copy (0 except in the gain-at-peak runs): VINP - VIN = VIN - VINN
VDIF vinp vin dc 0
EDIF vinn vin vinp vin -1
VDAC vdac 0 0.5
XB vdd 0 pd vbp vbn bias
XSAB vdd 0 vinp vinn xp xn yp yn rst sab
* RDAC, 12.5 kOhm per side: rppd w=1u, l = (12500 - 70)/256.9 = 48.38 um
XRDP xp vdac 0 rppd w=1u l=48.38u b=0
XRDN xn vdac 0 rppd w=1u l=48.38u b=0
* C_S bottom plates and their switches' junctions (estimate), at each Y
CSP yp 0 210f
CSN yn 0 210f
* DM/CM break at the OTA inputs: series voltage and shunt current injections
Vtp ap xp dc 0 ac 0
Vtn an xn dc 0 ac 0
Itp 0 ap dc 0 ac 0
Itn 0 an dc 0 ac 0
* top level: INP/INN = XP/XN, OUTP = YN, OUTN = YP
XOTA vdd 0 pd vref ap an yn yp vbp vbn ota

* second copy, for the common-mode loops: ota_core with its CM joints opened by Tian probes
VDD2 vdd2 0 {vdd}
VREF2 vref2 0 {vref}
XB2 vdd2 0 pd vbp2 vbn2 bias
XSAB2 vdd2 0 vin vin xp2 xn2 yp2 yn2 rst sab
XRDP2 xp2 vdac 0 rppd w=1u l=48.38u b=0
XRDN2 xn2 vdac 0 rppd w=1u l=48.38u b=0
CSP2 yp2 0 210f
CSN2 yn2 0 210f
Vc1 m1g m1 dc 0 ac 0
Ic1 0 m1g dc 0 ac 0
Vc2 sg s dc 0 ac 0
Ic2 0 sg dc 0 ac 0
XOTA2 vdd2 0 pd vref2 xp2 xn2 yn2 yp2 vbp2 vbn2 m1 m1g s sg ota_core

.control
op
let p_mw = -(i(vdd)*v(vdd) + i(vref)*v(vref))*1e3
* Saturation margin (design-review R5): vsat = Vds - Vdsat of each OTA transistor, read from the
* PSP model's operating point (vsat is its own vds - vdss, sign-corrected for PMOS). The names are
* the schematic's (signoff sim keeps them while the cells have no layout: see the run's cells.spice).
* The VREF divider's power-down switch (XMSW) is a switch in triode by design and is left out.
let sm = @n.xota.xc.xmt1.nsg13_lv_pmos[vsat]
let sm = (sm + @n.xota.xc.xm1p.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xm1p.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xm1n.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xm1n.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmtf.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xmtf.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmfp.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xmfp.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmfn.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xmfn.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmte.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xmte.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xme1.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xme1.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xme2.nsg13_lv_pmos[vsat] - abs(sm - @n.xota.xc.xme2.nsg13_lv_pmos[vsat]))/2
let sm = (sm + @n.xota.xc.xm3.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xm3.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xm4.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xm4.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xm5p.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xm5p.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xm5n.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xm5n.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmd1.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xmd1.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmd2.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xmd2.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmb1.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xmb1.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmb2.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xmb2.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmcp.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xmcp.nsg13_lv_nmos[vsat]))/2
let sm = (sm + @n.xota.xc.xmcn.nsg13_lv_nmos[vsat] - abs(sm - @n.xota.xc.xmcn.nsg13_lv_nmos[vsat]))/2
let sat_margin_mv = sm*1e3
echo "p_mw = $&p_mw"
echo "sat_margin_mv = $&sat_margin_mv"
* ---- differential loop ----
alter @vtp[acmag]=0.5
alter @vtn[acmag]=-0.5
ac dec 50 1k 10g
alter @vtp[acmag]=0
alter @vtn[acmag]=0
alter @itp[acmag]=0.5
alter @itn[acmag]=-0.5
ac dec 50 1k 10g
alter @itp[acmag]=0
alter @itn[acmag]=0
let tv = -(ac1.v(xp)-ac1.v(xn))/(ac1.v(ap)-ac1.v(an))
let ir = ac2.i(vtp)-ac2.i(vtn)
let ti = ir/(1-ir)
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let aota_db = db((ac1.v(yn)-ac1.v(yp))/(ac1.v(ap)-ac1.v(an)))
meas ac ugf_dm when tdm_db=0 fall=last
meas ac ph_dm find tdm_ph at=ugf_dm
meas ac a0_db find aota_db at=1e3
let pm_deg = 180 + ph_dm - 360*floor((ph_dm+270)/360)
let gbw_mhz = ugf_dm/1e6
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "a0_db = $&a0_db"
* ---- CMFB1: stage-1 resistive-sense loop ----
alter @vc1[acmag]=1
ac dec 50 1k 10g
alter @vc1[acmag]=0
alter @ic1[acmag]=1
ac dec 50 1k 10g
alter @ic1[acmag]=0
let tv1 = -ac3.v(m1)/ac3.v(m1g)
let ir1 = ac4.i(vc1)
let ti1 = ir1/(1-ir1)
let tc1 = (tv1*ti1-1)/(tv1+ti1+2)
let tc1_db = db(tc1)
let tc1_ph = 180/pi*cph(tc1)
meas ac ugf_c1 when tc1_db=0 fall=last
meas ac ph_c1 find tc1_ph at=ugf_c1
let pm_c1 = 180 + ph_c1 - 360*floor((ph_c1+270)/360)
* ---- CMFB2: stage-2 error-amplifier loop ----
alter @vc2[acmag]=1
ac dec 50 1k 10g
alter @vc2[acmag]=0
alter @ic2[acmag]=1
ac dec 50 1k 10g
alter @ic2[acmag]=0
let tv2 = -ac5.v(s)/ac5.v(sg)
let ir2 = ac6.i(vc2)
let ti2 = ir2/(1-ir2)
let tc2 = (tv2*ti2-1)/(tv2+ti2+2)
let tc2_db = db(tc2)
let tc2_ph = 180/pi*cph(tc2)
meas ac ugf_c2 when tc2_db=0 fall=last
meas ac ph_c2 find tc2_ph at=ugf_c2
let pm_c2 = 180 + ph_c2 - 360*floor((ph_c2+270)/360)
let pm_c1 = ac4.pm_c1
let cm_pm_deg = (pm_c1 + pm_c2 - abs(pm_c1 - pm_c2))/2
echo "cm_pm_deg = $&cm_pm_deg"
echo "cmfb1_pm_deg = $&pm_c1"
echo "cmfb2_pm_deg = $&pm_c2"
* ---- gain at the V_L peak (design-review F2) ----
* VDIF of +-8 mV moves OUTP - OUTN (= YN - YP) by some +-0.6 V through the filter's DC gain of about
* 40 (R2/R_IN with the finite A0), far beyond +-150 mV; a failed measure voids the run
dc vdif -8m 8m 0.05m
let vod = v(yn) - v(yp)
meas dc vd_pos when vod=0.15
meas dc vd_neg when vod=-0.15
* kept as variables: the dc plot is left behind by the .ac runs below
set vdp = $&vd_pos
set vdn = $&vd_neg
alter @vtp[acmag]=0.5
alter @vtn[acmag]=-0.5
alter @vdif[dc]=0
ac lin 1 1k 1k
let g_zero = mag((v(yn)-v(yp))/(v(ap)-v(an)))
alter @vdif[dc]=$vdp
ac lin 1 1k 1k
let g_pos = mag((v(yn)-v(yp))/(v(ap)-v(an)))
alter @vdif[dc]=$vdn
ac lin 1 1k 1k
let g_neg = mag((v(yn)-v(yp))/(v(ap)-v(an)))
let g_pos = ac8.g_pos
let g_zero = ac7.g_zero
let gp_pct = 100*g_pos/g_zero
let gn_pct = 100*g_neg/g_zero
let gain_vlpk_pct = (gp_pct + gn_pct - abs(gp_pct - gn_pct))/2
echo "gain_vlpk_pos_pct = $&gp_pct"
echo "gain_vlpk_neg_pct = $&gn_pct"
echo "gain_vlpk_pct = $&gain_vlpk_pct"
.endc
.end
