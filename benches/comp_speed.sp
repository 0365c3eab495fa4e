comp_speed: comparator decision time at +-1 mV, reset time and power, in its CDAC top-plate load
* Two comparators, one at +1 mV and one at -1 mV differential around the 0.30 V common mode. Each
* input is held by a cap_cmim of the CDAC's top-plate capacitance (C_top = 472.5 fF per side: 17.695 um
* square, 1.5 fF/um2 + 40 aF/um) and fed through a 1 kOhm rppd from the bench source, so kickback
* moves the input as it does the floating top plate within one decision. CK comes through a kit
* buf_2 from a pulse with 50 ps edges, as sar_ctrl's CMPCK does: four pulses of 1.5 ns with 1.0 ns
* reset gaps each 25 ns cycle (40 MS/s, four decisions), the rest of the cycle in reset (tracking).
* Each output drives a kit inv_1 input (about 5 fF) as the logic does.
* Figures: t_dec_ns (CK at the comparator pin rising through VDD/2 to RDY rising through VDD/2,
* worst of both signs, first decision of the second cycle), t_rst_ns (CK falling to RDY falling),
* p_uw (comparator supply power, both comparators' mean, averaged over two 25 ns cycles).

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VSS vss 0 0

* clock: 4 x (1.5 ns high, 1.0 ns low) from 1 ns after each cycle start, period 25 ns
VCKI cki 0 pwl(0 0
+ 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0
+ 8.5n 0 8.55n {vdd} 10n {vdd} 10.05n 0 r=0)
XBCK1 ck1 cki vdd vss sg13g2_buf_2
XBCK2 ck2 cki vdd vss sg13g2_buf_2

* inputs: 0.30 V +- 0.5 mV behind 1 kOhm rppd (w 1 um, l 3.85 um, 260 Ohm/sq), C_top to VSS
VIP1 sip1 0 0.3005
VIN1 sin1 0 0.2995
VIP2 sip2 0 0.2995
VIN2 sin2 0 0.3005
XRIP1 sip1 inp1 vss rppd w=1u l=3.85u b=0
XRIN1 sin1 inn1 vss rppd w=1u l=3.85u b=0
XRIP2 sip2 inp2 vss rppd w=1u l=3.85u b=0
XRIN2 sin2 inn2 vss rppd w=1u l=3.85u b=0
XCIP1 inp1 vss cap_cmim w=17.695u l=17.695u
XCIN1 inn1 vss cap_cmim w=17.695u l=17.695u
XCIP2 inp2 vss cap_cmim w=17.695u l=17.695u
XCIN2 inn2 vss cap_cmim w=17.695u l=17.695u

XC1 vddc vss inp1 inn1 ck1 outp1 outn1 rdy1 comparator
XC2 vddc vss inp2 inn2 ck2 outp2 outn2 rdy2 comparator

* kit-cell loads on every output (about 5 fF each with wiring)
XL1 lop1 outp1 vdd vss sg13g2_inv_1
XL2 lon1 outn1 vdd vss sg13g2_inv_1
XL3 lr1 rdy1 vdd vss sg13g2_inv_1
XL4 lop2 outp2 vdd vss sg13g2_inv_1
XL5 lon2 outn2 vdd vss sg13g2_inv_1
XL6 lr2 rdy2 vdd vss sg13g2_inv_1
* estimated wire loads on the output nets to the logic (about 2 fF each)
Cwop1 outp1 vss 2f
Cwon1 outn1 vss 2f
Cwr1 rdy1 vss 2f
Cwop2 outp2 vss 2f
Cwon2 outn2 vss 2f
Cwr2 rdy2 vss 2f

.save v(ck1) v(ck2) v(rdy1) v(rdy2) v(outp1) v(outn1) v(outp2) v(outn2) i(VDDC) v(vdd)
.tran 5p 75n

.control
run
let hv = v(vdd)[0]/2
* a failed meas keeps the value it had: start every figure at -1 and print only what was measured
let tdp = -1
let tdn = -1
let trp = -1
let trn = -1
let op1 = -1
let op2 = -1
let iavg = 1
* second cycle (25..50 ns), first decision: rise 5 of CK and of RDY
meas tran tdp trig v(ck1) val=$&hv rise=5 targ v(rdy1) val=$&hv rise=5
meas tran tdn trig v(ck2) val=$&hv rise=5 targ v(rdy2) val=$&hv rise=5
meas tran trp trig v(ck1) val=$&hv fall=5 targ v(rdy1) val=$&hv fall=5
meas tran trn trig v(ck2) val=$&hv fall=5 targ v(rdy2) val=$&hv fall=5
* decision signs in that decision (1.4 ns after the CK edge): OUTP must be 1 at +1 mV, 0 at -1 mV
meas tran op1 find v(outp1) at=27.4n
meas tran op2 find v(outp2) at=27.4n
meas tran iavg avg i(VDDC) from=25n to=75n
let tdec = tdp
if tdn > tdp
  let tdec = tdn
end
let trst = trp
if trn > trp
  let trst = trn
end
let tdec = 1e9*tdec
let trst = 1e9*trst
if (op1 > hv) & (op2 > -0.5) & (op2 < hv) & (tdp > 0) & (tdn > 0)
  echo "t_dec_ns = $&tdec"
else
  echo "no valid decision at +-1 mV: outp(+1mV) = $&op1, outp(-1mV) = $&op2"
end
if (trp > 0) & (trn > 0)
  echo "t_rst_ns = $&trst"
end
if iavg < 0
  let pw = -1e6*iavg*v(vdd)[0]/2
  echo "p_uw = $&pw"
end
.endc
.end
