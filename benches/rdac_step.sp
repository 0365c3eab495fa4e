rdac_step: the RDAC's switching instants and the error charge of its code steps
* The rdac (design/rdac.spice) clocked as in the loop: CK from the kit clock gate (enable high) fed
* by a 40 MHz pulse with 50 ps edges, Q3..Q0 through kit buffers from sources that change 8 ns after
* CK rises (as sar_ctrl's Q does at the end of a conversion), the benches' supply and reference
* through their package impedance. OP and ON end in 0.36 V sources, the filter's virtual-ground
* common mode, which measure the DAC currents; B3..B0 drive a kit nor2, nor2b and buf_2 each, as
* the CDAC and the output pins load them.
* The code sequence (one code a cycle, B changes at CK fall) holds every kind of step: 7 <-> 8 (every
* bit), 0 <-> 15, 3 -> 12, 5 -> 10, 1 -> 14 and others, and codes held for two cycles:
*   8 7 8 0 15 0 15 7 8 3 12 5 10 1 14 6 9 2 13 4 11 8 15 15 0 0 8 8
* Figures (ctdsm/rdac_figures.py, post):
*   skew_ps      spread of the switching instants (each group's switch node crossing VREF/2 after
*                CK falls) over the four groups, both sides and both directions: max - min
*   skew_rise_ps, skew_fall_ps  the same, rising and falling edges apart
*   q_nl_fc      error charge of a code step that is not linear in the codes: the charge of the
*                differential DAC current in each cycle (CK fall to CK fall) less the best fit of a
*                linear response to the codes (q[k] = g0 D[k] + g1 D[k-1] + g2 D[k-2] + c); the
*                largest residual, in fC. A linear response (any common delay or pulse shape) gives 0.
*   q_lsb_fc     the charge of one LSB in a cycle (g0 + g1 + g2), for scale
*   delay_ns     the DAC's mean delay after CK falls: the charge that a one-LSB step lacks in its
*                first cycle (g1 + g2) over the LSB current
.include ../design/rdac.spice
* supply and reference through the package network of every bench (include/supply_net.spice)
.include include/supply.spice
* clock: 40 MHz, 50 ps edges, 50 Ohm, through the kit clock gate as in the macro
VCK ckg 0 pulse(0 {vdd} 5n 50p 50p 12.45n 25n)
RCK ckg cki 50
XCG ck cki vdd vdd 0 sg13g2_lgcp_1
* power-down low throughout
VPD pd 0 0
* codes: Q of cycle k changes at 13 ns + 25 ns k, 100 ps ramps, through kit buffers
VQ3 qs3 0 pwl(0 {vdd} 38n {vdd} 38.1n 0 63n 0 63.1n {vdd} 88n {vdd} 88.1n 0 113n 0 113.1n {vdd}
+ 138n {vdd} 138.1n 0 163n 0 163.1n {vdd} 188n {vdd} 188.1n 0 213n 0 213.1n {vdd} 238n {vdd}
+ 238.1n 0 263n 0 263.1n {vdd} 288n {vdd} 288.1n 0 313n 0 313.1n {vdd} 338n {vdd} 338.1n 0 363n 0
+ 363.1n {vdd} 388n {vdd} 388.1n 0 413n 0 413.1n {vdd} 438n {vdd} 438.1n 0 463n 0 463.1n {vdd}
+ 488n {vdd} 488.1n 0 513n 0 513.1n {vdd} 613n {vdd} 613.1n 0 663n 0 663.1n {vdd})
VQ2 qs2 0 pwl(0 0 38n 0 38.1n {vdd} 63n {vdd} 63.1n 0 113n 0 113.1n {vdd} 138n {vdd} 138.1n 0
+ 163n 0 163.1n {vdd} 213n {vdd} 213.1n 0 263n 0 263.1n {vdd} 313n {vdd} 313.1n 0 363n 0 363.1n
+ {vdd} 413n {vdd} 413.1n 0 463n 0 463.1n {vdd} 513n {vdd} 513.1n 0 563n 0 563.1n {vdd} 613n {vdd}
+ 613.1n 0)
VQ1 qs1 0 pwl(0 0 38n 0 38.1n {vdd} 63n {vdd} 63.1n 0 113n 0 113.1n {vdd} 138n {vdd} 138.1n 0
+ 163n 0 163.1n {vdd} 213n {vdd} 213.1n 0 238n 0 238.1n {vdd} 263n {vdd} 263.1n 0 313n 0 313.1n
+ {vdd} 338n {vdd} 338.1n 0 363n 0 363.1n {vdd} 413n {vdd} 413.1n 0 438n 0 438.1n {vdd} 463n {vdd}
+ 463.1n 0 513n 0 513.1n {vdd} 538n {vdd} 538.1n 0 563n 0 563.1n {vdd} 613n {vdd} 613.1n 0)
VQ0 qs0 0 pwl(0 0 38n 0 38.1n {vdd} 63n {vdd} 63.1n 0 113n 0 113.1n {vdd} 138n {vdd} 138.1n 0
+ 163n 0 163.1n {vdd} 213n {vdd} 213.1n 0 238n 0 238.1n {vdd} 263n {vdd} 263.1n 0 288n 0 288.1n
+ {vdd} 313n {vdd} 313.1n 0 338n 0 338.1n {vdd} 363n {vdd} 363.1n 0 413n 0 413.1n {vdd} 438n {vdd}
+ 438.1n 0 463n 0 463.1n {vdd} 488n {vdd} 488.1n 0 513n 0 513.1n {vdd} 538n {vdd} 538.1n 0 563n 0
+ 563.1n {vdd} 613n {vdd} 613.1n 0)
XBQ3 q3 qs3 vdd 0 sg13g2_buf_1
XBQ2 q2 qs2 vdd 0 sg13g2_buf_1
XBQ1 q1 qs1 vdd 0 sg13g2_buf_1
XBQ0 q0 qs0 vdd 0 sg13g2_buf_1
XDUT vdd 0 vref pd ck q3 q2 q1 q0 op on b3 b2 b1 b0 rdac
* the virtual grounds: 0 V ammeters into 0.36 V
VOP op vx 0
VON on vx 0
VX vx 0 0.36
* loads of the latched bits: the CDAC's nor2 and nor2b inputs and an output buffer each
XL3A l3a 0 b3 vdd 0 sg13g2_nor2_1
XL3B l3b 0 b3 vdd 0 sg13g2_nor2b_1
XL3C l3c b3 vdd 0 sg13g2_buf_2
XL2A l2a 0 b2 vdd 0 sg13g2_nor2_1
XL2B l2b 0 b2 vdd 0 sg13g2_nor2b_1
XL2C l2c b2 vdd 0 sg13g2_buf_2
XL1A l1a 0 b1 vdd 0 sg13g2_nor2_1
XL1B l1b 0 b1 vdd 0 sg13g2_nor2b_1
XL1C l1c b1 vdd 0 sg13g2_buf_2
XL0A l0a 0 b0 vdd 0 sg13g2_nor2_1
XL0B l0b 0 b0 vdd 0 sg13g2_nor2b_1
XL0C l0c b0 vdd 0 sg13g2_buf_2
VCOND1 cvdd 0 {vdd}
VCOND2 cref 0 {vref}
.option reltol=1e-4
.control
save v(ck) i(VOP) i(VON) v(xdut.sp3) v(xdut.sp2) v(xdut.sp1) v(xdut.sp0) v(xdut.sn3) v(xdut.sn2)
+ v(xdut.sn1) v(xdut.sn0) v(b3) v(b2) v(b1) v(b0) v(cvdd) v(cref)
tran 10p 720n 0 20p
let cv = v(cvdd)[0]
let cr = v(cref)[0]
echo "$&cv $&cr" > rdac_conditions.txt
linearize v(ck) i(VOP) i(VON) v(xdut.sp3) v(xdut.sp2) v(xdut.sp1) v(xdut.sp0) v(xdut.sn3)
+ v(xdut.sn2) v(xdut.sn1) v(xdut.sn0) v(b3) v(b2) v(b1) v(b0)
wrdata rdac.txt v(ck) i(VOP) i(VON) v(xdut.sp3) v(xdut.sp2) v(xdut.sp1) v(xdut.sp0) v(xdut.sn3)
+ v(xdut.sn2) v(xdut.sn1) v(xdut.sn0) v(b3) v(b2) v(b1) v(b0)
.endc
.end
