sarq: SAR quantizer alone, codes and time to spare in the half-cycle window
* The CDAC, the comparator and the SAR logic as the yosys netlist of kit cells (transistor level),
* wired as in the modulator (ctdsm_sarq in design/ctdsm.spice). VIN is 0 V differential at the
* 0.30 V common mode, D[n-1] is code 8 (kit tie cells), and V_L steps once a cycle through the
* plan of scripts/sarq_plan.py: every threshold at +-12 mV (codes checked) and at +0.5 mV (the
* slowest decisions). Figures (ctdsm/sarq_figures.py, post): spare_ns (worst over the plan's test
* cycles of the CLK falling edge minus the fourth RDY rising edge), t4_ns (the latest fourth
* decision after the rising edge), code_errors (checked codes that differ from the plan),
* incomplete (test cycles with fewer than four decisions; spare_ns is then not printed).
.include ../design/ctdsm.spice
.include ../build/logic/sar_ctrl_cells.spice
.include include/sarq_plan.spice
VSUP vsup 0 {vdd}
RSUP vsup vsupr 0.5
LSUP vsupr vdd 2n
CDEC vdd 0 100p
VREFS vrefs 0 {vref}
RREF vrefs vrefr 2
LREF vrefr vref 1n
CREF vref 0 200p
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
.options klu
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
save v(gclk) v(xq.rdy) v(q3) v(q2) v(q1) v(q0) v(cvdd)
tran 0.2n 1.83u
let cv = v(cvdd)[0]
echo "$&cv" > sarq_conditions.txt
wrdata sarq.txt v(gclk) v(xq.rdy) v(q3) v(q2) v(q1) v(q0)
.endc
.end
