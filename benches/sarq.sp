sarq: SAR quantizer alone, codes and time to spare in the half-cycle window
* The CDAC, the comparator and the SAR logic as the yosys netlist of kit cells (transistor level),
* wired as in the modulator (ctdsm_sarq in design/ctdsm.spice). VIN is 0 V differential at the
* 0.30 V common mode, D[n-1] is code 8 (kit tie cells), and V_L steps once a cycle through the
* plan of scripts/sarq_plan.py: every threshold at +-12 mV and at +0.5 mV (slow decisions),
* and one threshold of each decision at +0.05, -0.05 and -0.5 mV (near-zero decisions of both
* signs); every code is checked, within 0.5 mV of a threshold as either adjacent code. Figures
* (ctdsm/sarq_figures.py, post): spare_ns (worst over the plan's test cycles of the CLK falling
* edge minus the fourth RDY rising edge), t4_ns (the latest fourth decision after the rising edge),
* code_errors (checked codes outside the codes that the plan accepts),
* incomplete (test cycles with fewer than four decisions; spare_ns is then not printed),
* cmp_setup_ps (the setup margin of CMP at the bit flops' pins: worst over every decision of the
* test cycles of the gated RDY clock's rising edge at a flop's CLK pin minus the last crossing of
* CMP, or of its inverted copy, at that flop's D pin, both at VDD/2; a D that crosses away from
* its reset level after the clock edge counts as negative; RDY is the SAR register's only setup
* margin for CMP).
.include ../design/ctdsm.spice
.include ../build/logic/sar_ctrl_cells.spice
.include include/sarq_plan.spice
.include include/supply.spice
* the gated clock and PD arrive through kit buffers, as from the clock gate and the PD buffer
VCK ckg 0 pulse(0 {vdd} 100n 50p 50p 12.45n 25n)
RCK ckg ckr 50
XBCK gclk ckr vdd 0 sg13g2_buf_4
VPD pdg 0 pwl(0 {vdd} 90n {vdd} 90.05n 0)
RPD pdg pdr 50
XBPD pda pdr vdd 0 sg13g2_buf_2
VIP vipg 0 0.30
VIN ving 0 0.30
RIP vipg vinp 50
RIN ving vinn 50
* D[n-1] = 8
XT3 b3 vdd 0 sg13g2_tiehi
XT2 b2 vdd 0 sg13g2_tielo
XT1 b1 vdd 0 sg13g2_tielo
XT0 b0 vdd 0 sg13g2_tielo
XQ vdd 0 vref vinp vinn vlp vln b3 b2 b1 b0 gclk pda q3 q2 q1 q0 rstl valid cken ctdsm_sarq
* each Q drives an RDAC flip-flop's D input (about 3 fF) and its wire
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f
CRST rstl 0 20f
CVAL valid 0 10f
CCKE cken 0 5f
VCOND1 cvdd 0 {vdd}
* Simulator settings of the long transients, chosen for run time (doc/failures/loop-sim-speed.md):
* KLU, reltol 1e-3 (ngspice's default), abstol 100 pA, vntol 10 uV. They override the project's
* reltol of 1e-4; no whole record of this bench has been compared with a run at 1e-4. (reltol 2e-3
* stopped a loop_dc run at 1.40 us, and chgtol 0.1 fC the benches with the logic on transistors at
* 0.1 us, with 'timestep too small'.)
* Maximum time step 50 ps (the fourth tran argument). The comparator's latch regenerates with a time
* constant of about 20 ps at tt (comp_speed: decision 392 ps at 1 mV, 345 ps at 10 mV, 47 ps a decade),
* and goes from its input to the rails in about 300 ps. A step of 200 ps or more into that
* regeneration spans a gain of e^10 in one step; ngspice 45's Newton iterate then diverges to 1e6 V
* and more, and its smaller retries start from that iterate (doc/failures/loop-timestep.md), so the
* run stops with 'timestep too small'. 50 ps keeps six or more points through each regeneration.
.options klu
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
save v(gclk) v(xq.rdy) v(q3) v(q2) v(q1) v(q0) v(cvdd)
* the bit flops' D and CLK pins (nets of build/logic/sar_ctrl_cells.spice: CMP is xq.outp, cmp_n its
* inverted copy for the SU flops, ck_b3..ck_q the gated RDY clocks; ctdsm/sarq_figures.py checks
* these names against the netlist and fails if the synthesis renamed them)
save v(xq.outp) v(xq.xlogic.cmp_n) v(xq.xlogic.ck_b3) v(xq.xlogic.ck_b2) v(xq.xlogic.ck_b1) v(xq.xlogic.ck_q)
tran 0.2n 2.13u 0 50p
rusage trantime traniter tranpoints
let cv = v(cvdd)[0]
echo "$&cv" > sarq_conditions.txt
wrdata sarq.txt v(gclk) v(xq.rdy) v(q3) v(q2) v(q1) v(q0)
wrdata sarq_setup.txt v(xq.outp) v(xq.xlogic.cmp_n) v(xq.xlogic.ck_b3) v(xq.xlogic.ck_b2) v(xq.xlogic.ck_b1) v(xq.xlogic.ck_q)
.endc
.end
