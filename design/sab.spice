* sab: the loop-filter passives of the single-amplifier biquad around the OTA.
* VDD is unused (no device needs it); it stays a port for the top level.
* Values from doc/blocks.md "Loop filter equations": R_IN = 5 kOhm, C2 = 2.32 pF, R2 = 303 kOhm,
* C1 = 2.46 pF, R1 = 18.05 kOhm. Per side: R_IN from VIN to X; C2 and R2 from Y to X of the same side;
* R1 in series with C1 from the opposite Y to X (cross-coupled); RST high shorts C1 and C2.
*
* Kit arithmetic (read off the typical models with a two-length ngspice fit):
*   rppd w=1u:   R = 256.9 Ohm/um * l + 70 Ohm (two heads of 35 Ohm); rsh 260 Ohm/sq, +-10 % at wcs/bcs
*   rppd w=0.5u: R = 507.8 Ohm/um * l + 140 Ohm
*   cap_cmim:    C = 1.5 fF/um^2 * w*l + 0.08 fF/um * (w+l); kit range 1.14 um .. , at most 8 pF a device
* All values fit one kit device each; R2 is split in two equal halves only to keep each stripe near 300 um.
*
* Orientation: each cap_cmim has its top plate (PLUS) on the virtual ground X and its bottom plate
* (MINUS, the larger parasitic to substrate) on the OTA-driven side, so that X carries the least extra
* capacitance (it lowers the OTA's feedback factor).
.subckt sab VDD VSS VINP VINN XP XN YP YN RST
* R_IN = 5 kOhm: w=1u, l = (5000 - 70)/256.9 = 19.19 um
XRINP VINP XP VSS rppd w=1u l=19.19u b=0
XRINN VINN XN VSS rppd w=1u l=19.19u b=0
* C2 = 2.32 pF: square 39.27 um: 1.5f*39.27^2 = 2313.2 fF + 0.08f*78.54 = 6.3 fF -> 2319.5 fF
XC2P XP YP cap_cmim w=39.27u l=39.27u
XC2N XN YN cap_cmim w=39.27u l=39.27u
* R2 = 303 kOhm = 2 x 151.5 kOhm: w=0.5u, l = (151500 - 140)/507.8 = 298.07 um each
XR2PA YP r2p VSS rppd w=0.5u l=298.07u b=0
XR2PB r2p XP VSS rppd w=0.5u l=298.07u b=0
XR2NA YN r2n VSS rppd w=0.5u l=298.07u b=0
XR2NB r2n XN VSS rppd w=0.5u l=298.07u b=0
* R1 = 18.05 kOhm: w=1u, l = (18050 - 70)/256.9 = 69.99 um; from the opposite Y to the mid node k
XR1P YN kp VSS rppd w=1u l=69.99u b=0
XR1N YP kn VSS rppd w=1u l=69.99u b=0
* C1 = 2.46 pF: square 40.44 um: 1.5f*40.44^2 = 2453.1 fF + 0.08f*80.88 = 6.5 fF -> 2459.6 fF; from k to X
XC1P XP kp cap_cmim w=40.44u l=40.44u
XC1N XN kn cap_cmim w=40.44u l=40.44u
* Reset switches (RST high): NMOS, w=2u l=0.5u. The long channel keeps the off leakage at ff_hot
* (Vgs = 0, Vsb about 0.36 V) in the nA range, tens of MOhm beside R2 = 303 kOhm; on, at ss_cold
* (Vgs = 1.08 - 0.5 V) it is some 10 kOhm, so C1 and C2 (2.5 pF) discharge in tens of ns of the
* 500 ns reset.
XSW2P YP RST XP VSS sg13_lv_nmos w=2u l=0.5u
XSW2N YN RST XN VSS sg13_lv_nmos w=2u l=0.5u
XSW1P kp RST XP VSS sg13_lv_nmos w=2u l=0.5u
XSW1N kn RST XN VSS sg13_lv_nmos w=2u l=0.5u
.ends sab
