sar_ctrl logic check: synthesised kit cells at transistor level, tt 1.2 V 27 C
* A logic check, not a sign-off row. Run by `make logic-check` (outside signoff: this deck sets
* its own models, temperature and supply). It includes the generated build/logic/sar_ctrl_cells.spice.
*
* Stimulus: a free-running clock of 10 ns period (50 ps edges; faster than the loop's 40 MHz so
* that the 46 cycles of the check, wake-up included, run in minutes: the logic has no path that
* depends on the period, and its SAR window of 5 ns still holds four decisions here) through the kit clock gate sg13g2_lgcp_1
* enabled by CKEN; PD high until 30 ns; BPD = CLK through a kit delay cell. Stand-in comparator:
* CMPCK through a kit delay cell gives CKD; CMP = CKD AND bit (kit and2), RDY = CKD through two kit
* buffers, so CMP leads RDY by about one gate when it fires and falls first when it resets. The bit
* is a smooth behavioural decision of y > thr, thr = 7.5 + 4 (SD2 - SU2) + 2 (SD1 - SU1) + (SD0 - SU0)
* (LSB units, code k at y = k), with y a PWL step per cycle.
* Each sar_ctrl output is loaded by a kit inverter (the top level's buffer input) and 5 fF of
* estimated wiring.
*
* Cycle k starts at the CLK rising edge Tk = 15 ns + (k - 1) 10 ns.
* Prints: failures = N (Q, RSTL, VALID against their expected values at the listed instants) and
* the delays of the RDY/CMPCK loop in conversion 38.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/logic/sar_ctrl_cells.spice
.temp 27
.param vdd = 1.2
* reltol 1e-3 (ngspice default): a logic check; 1e-4 took 35 minutes for the 476 ns
.option method=gear reltol=1e-3

VDD vdd 0 {vdd}
VSS vss 0 0

* Clock, power-down
Vclk clkf 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Vpd pd 0 PWL(0 {vdd} 12n {vdd} 12.05n 0)
Xcg clk clkf cken vdd vss sg13g2_lgcp_1

* cdac stand-in: BPD follows CLK after a kit delay cell
Xbpd bpd clk vdd vss sg13g2_dlygate4sd1_1

* Input in LSB units (1 V = 1 LSB), changed in the track phase 3 ns before Tk.
* k: 38 -> 0.2, 39 -> 15.3, 40 -> 7.4, 41 -> 7.6, 42 -> 10.6, 43 -> 4.4, 44 -> 12.55, 45 -> 1.45, 46 -> 5.7
Vy y 0 PWL(0 3.2 382n 3.2 382.1n 0.2 392n 0.2 392.1n 15.3 402n 15.3 402.1n 7.4
+ 412n 7.4 412.1n 7.6 422n 7.6 422.1n 10.6 432n 10.6 432.1n 4.4 442n 4.4 442.1n 12.55
+ 452n 12.55 452.1n 1.45 462n 1.45 462.1n 5.7)

* Comparator stand-in
Bthr thr 0 V = 7.5 + (4*(v(sd2)-v(su2)) + 2*(v(sd1)-v(su1)) + (v(sd0)-v(su0))) / {vdd}
Bbit bit 0 V = {vdd} * 0.5 * (1 + tanh((v(y) - v(thr)) / 0.01))
Xckd ckd cmpck vdd vss sg13g2_dlygate4sd1_1
Xcmp cmp ckd bit vdd vss sg13g2_and2_1
Xrd1 rdy1 ckd vdd vss sg13g2_buf_1
Xrd2 rdy rdy1 vdd vss sg13g2_buf_1

* Device under check
Xdut clk pd rdy cmp bpd trk cmpck su2 sd2 su1 sd1 su0 sd0 q3 q2 q1 q0 rstl valid cken vdd vss sar_ctrl

* Loads: one kit inverter input and 5 fF estimated wiring on each output
.subckt outload a vdd vss
Xl y a vdd vss sg13g2_inv_1
Cw a vss 5f
.ends
Xl1 trk vdd vss outload
Xl2 cmpck vdd vss outload
Xl3 su2 vdd vss outload
Xl4 sd2 vdd vss outload
Xl5 su1 vdd vss outload
Xl6 sd1 vdd vss outload
Xl7 su0 vdd vss outload
Xl8 sd0 vdd vss outload
Xl9 q3 vdd vss outload
Xl10 q2 vdd vss outload
Xl11 q1 vdd vss outload
Xl12 q0 vdd vss outload
Xl13 rstl vdd vss outload
Xl14 valid vdd vss outload
Xl15 cken vdd vss outload

.save v(clk) v(pd) v(rdy) v(cmp) v(bpd) v(trk) v(cmpck) v(su2) v(sd2) v(su1) v(sd1) v(su0) v(sd0)
+ v(q3) v(q2) v(q1) v(q0) v(rstl) v(valid) v(cken) i(VDD)

.control
set num_threads=1
tran 50p 476n
let fails = 0
let vh = 0.6
* Sample instants: Tk + 8 ns (track phase of cycle k, after conversion k). Tk = 15 + 10 (k-1)
* expected codes: 8 in power-down and cycles 1-20, 3 from 21 to 37, then the inputs above
compose ks  values 0 1 20 21 37 38 39 40 41 42 43 44 45 46
compose exq values 8 8 8  3  3  0  15 7  8  11 4  13 1  6
let n = length(ks)
let ii = 0
while ii < n
  let k = ks[ii]
  if k = 0
    let t = 8e-9
  else
    let t = 15e-9 + (k - 1) * 10e-9 + 8e-9
  end
  meas tran qq3 find v(q3) at=$&t
  meas tran qq2 find v(q2) at=$&t
  meas tran qq1 find v(q1) at=$&t
  meas tran qq0 find v(q0) at=$&t
  let code = 8 * (qq3 gt vh) + 4 * (qq2 gt vh) + 2 * (qq1 gt vh) + (qq0 gt vh)
  let expq = exq[ii]
  if code ne expq
    echo "FAIL: cycle $&k: Q = $&code, expected $&expq"
    let fails = fails + 1
  end
  let ii = ii + 1
end
* RSTL: high in PD and at the end of cycle 20, low in cycle 21; VALID: low in cycle 36, high in 37
meas tran r_pd find v(rstl) at=8n
meas tran r_c20 find v(rstl) at=213n
meas tran r_c21 find v(rstl) at=218n
meas tran v_pd find v(valid) at=8n
meas tran v_c36 find v(valid) at=373n
meas tran v_c37 find v(valid) at=378n
meas tran ck_pd find v(cken) at=8n
meas tran ck_on find v(cken) at=218n
if (r_pd lt vh) or (r_c20 lt vh) or (r_c21 gt vh)
  echo "FAIL: RSTL $&r_pd $&r_c20 $&r_c21 (expected high, high, low)"
  let fails = fails + 1
end
if (v_pd gt vh) or (v_c36 gt vh) or (v_c37 lt vh)
  echo "FAIL: VALID $&v_pd $&v_c36 $&v_c37 (expected low, low, high)"
  let fails = fails + 1
end
if (ck_pd gt vh) or (ck_on lt vh)
  echo "FAIL: CKEN $&ck_pd $&ck_on (expected low, high)"
  let fails = fails + 1
end
echo "failures = $&fails"

* Loop delays in conversion 38 (CMPCK rises 4 (k-1) + 1 ... 4 k times by the end of conversion k)
meas tran d_rdyr_ckf trig v(rdy) val=0.6 rise=149 targ v(cmpck) val=0.6 fall=149
meas tran d_rdyf_ckr trig v(rdy) val=0.6 fall=149 targ v(cmpck) val=0.6 rise=150
meas tran d_bpdr_ckr trig v(bpd) val=0.6 rise=38 targ v(cmpck) val=0.6 rise=149
meas tran d_rdyr4_ckf trig v(rdy) val=0.6 rise=152 targ v(cmpck) val=0.6 fall=152
meas tran d_clkr_bpdr trig v(clk) val=0.6 rise=38 targ v(bpd) val=0.6 rise=38
meas tran d_ckr_rdyr trig v(cmpck) val=0.6 rise=149 targ v(rdy) val=0.6 rise=149
meas tran d_rdyr_su2 trig v(rdy) val=0.6 rise=149 targ v(su2) val=0.6 rise=1 td=385n
meas tran d_rdyr_q trig v(rdy) val=0.6 rise=152 targ v(q0) val=0.6 fall=1 td=385n
meas tran t_conv38 trig v(clk) val=0.6 rise=38 targ v(cmpck) val=0.6 fall=152
meas tran d_clkf_trkr trig v(clk) val=0.6 fall=38 targ v(trk) val=0.6 rise=39
meas tran cmpck_tr trig v(cmpck) val=0.12 rise=149 targ v(cmpck) val=1.08 rise=149
meas tran cmpck_tf trig v(cmpck) val=1.08 fall=149 targ v(cmpck) val=0.12 fall=149
meas tran ivdd_avg avg i(VDD) from=385n to=475n
let p_uw = -ivdd_avg * 1.2 * 1e6
let a = d_rdyr_ckf * 1e12
let b = d_rdyf_ckr * 1e12
let bb = d_bpdr_ckr * 1e12
let d = d_rdyr4_ckf * 1e12
let e = d_rdyr_su2 * 1e12
let f = d_rdyr_q * 1e12
let g = t_conv38 * 1e9
let h = d_clkf_trkr * 1e12
let tr = cmpck_tr * 1e12
let tf = cmpck_tf * 1e12
echo "t_rdy_rise_cmpck_fall_ps = $&a"
echo "t_rdy_fall_cmpck_rise_ps = $&b"
echo "t_bpd_rise_cmpck_rise_ps = $&bb"
echo "t_rdy4_rise_cmpck_fall_ps = $&d"
echo "t_rdy_rise_su2_rise_ps = $&e"
echo "t_rdy4_rise_q0_fall_ps = $&f"
echo "t_clk_fall_trk_rise_ps = $&h"
let cb = d_clkr_bpdr * 1e12
let cr = d_ckr_rdyr * 1e12
echo "t_clk_rise_bpd_rise_ps = $&cb"
echo "t_cmpck_rise_rdy_rise_ps = $&cr"
echo "cmpck_rise_10_90_ps = $&tr"
echo "cmpck_fall_90_10_ps = $&tf"
echo "t_clk_rise_to_last_cmpck_fall_ns = $&g"
echo "supply_power_uw_incl_standins = $&p_uw"
if fails gt 0
  quit 1
end
quit 0
.endc
.end
