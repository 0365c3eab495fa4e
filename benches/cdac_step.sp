cdac_step: CDAC sequencing, top-plate capacitance ratio (beta), ELDC step and BPD timing
* The cdac with the comparator on TOPP/TOPN (held in reset, CK low), as in the loop. One cycle:
* TRK high 0..9 ns (track), falls at 9 ns; SU2 rises at 11 ns. Code B3..B0 = 1000, V_L = VREF/2 on
* both sides, VINP = VINN = 0.30 V, all from ideal sources behind rppd; controls through kit buffers.
* Figures:
*   t_bpd_ns  TRK falling at the cdac pin to BPD rising (through VDD/2)
*   beta      (C_top - C_S) / C_S from SU2's step on TOPN: the n-side group 2 (4 C_u, C_S / 4.6875)
*             goes from VREF to VSS, so dV = -VREF C_S / (4.6875 C_top) and
*             beta = VREF / (4.6875 |dV|) - 1 (design 1.52)
*   su2n_mv   that step on TOPN (design -84.7 mV = -40 fF x 1.0 V / 472.5 fF); su2_mv the same on
*             TOPP (monotonic switching leaves the p side alone: design 0)
*   eldc_mv   the change of TOPP - TOPN from track to after BPD with code 1000: the ELDC's
*             -2 x 0.5 C_e VREF / C_top (design -16.1 mV) plus the switches' differential injection
*   cm_mv     the common-mode change of the top plates over the same interval: design +70 mV
*             ((70 fF x 0.5 V - 117.5 fF x 0.5 V + 57 fF x 1 V) / 472.5 fF, design/cdac.spice) plus
*             the top-plate switches' charge injection

VDD vdd 0 {vdd}
VSS vss 0 0
* reference: ideal source behind 20 Ohm rppd, 2 pF of cap_cmim decoupling at the macro pin
VREFS vrefs 0 {vref}
XRREF vrefs vref vss rppd w=4u l=0.3u b=0
XCREF vref vss cap_cmim w=36u l=36u
VLS vls 0 {vref/2}
XRLP vls vlp vss rppd w=1u l=3.85u b=0
XRLN vls vln vss rppd w=1u l=3.85u b=0
VIS vis 0 0.3
XRIP vis vinp vss rppd w=1u l=1.92u b=0
XRIN vis vinn vss rppd w=1u l=1.92u b=0

VTRKS trks 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
VSUS sus 0 pwl(0 0 11n 0 11.05n {vdd})
XBTRK trk trks vdd vss sg13g2_buf_2
XBSU su2 sus vdd vss sg13g2_buf_2
XTHI b3 vss vdd vss sg13g2_inv_1
XTLO lo vdd vdd vss sg13g2_inv_1
XDAC vdd vss vref vinp vinn vlp vln trk b3 lo lo lo su2 lo lo lo lo lo topp topn bpd cdac
* estimated top-plate wiring (as in ctdsm_sarq)
CwTOPP topp vss 10f
CwTOPN topn vss 10f
XCMP vdd vss topp topn lo outp outn rdy comparator
XL4 lb bpd vdd vss sg13g2_inv_1
Cwb bpd vss 2f

.save v(trk) v(bpd) v(topp) v(topn) v(vinp) v(vinn) v(vdd) v(vref)
.tran 20p 14n

.control
run
let hv = v(vdd)[0]/2
let tb = -1
let p0 = -9
let n0 = -9
let p1 = -9
let n1 = -9
let p2 = -9
let n2 = -9
let vr = -9
meas tran tb trig v(trk) val=$&hv fall=1 targ v(bpd) val=$&hv rise=1
meas tran p0 find v(topp) at=8.8n
meas tran n0 find v(topn) at=8.8n
meas tran p1 find v(topp) at=10.8n
meas tran n1 find v(topn) at=10.8n
meas tran p2 find v(topp) at=13.8n
meas tran n2 find v(topn) at=13.8n
meas tran vr find v(vref) at=10.8n
if (tb gt 0) & (tb lt 5e-9)
  let tbn = 1e9*tb
  echo "t_bpd_ns = $&tbn"
end
if (p0 gt -1) & (p1 gt -1) & (p2 gt -1) & (n0 gt -1) & (n1 gt -1) & (n2 gt -1) & (vr gt 0)
  let dsu = p2 - p1
  let dsun = 1000*(n2 - n1)
  let beta = vr/(4.6875*abs(n2 - n1)) - 1
  let dsum = 1000*dsu
  let eldc = 1000*((p1 - n1) - (p0 - n0))
  let cm = 1000*((p1 + n1)/2 - (p0 + n0)/2)
  echo "beta = $&beta"
  echo "su2_mv = $&dsum"
  echo "su2n_mv = $&dsun"
  echo "eldc_mv = $&eldc"
  echo "cm_mv = $&cm"
end
.endc
.end
