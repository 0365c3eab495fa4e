power: supply and reference power of the running modulator, -3 dBFS tone
* The whole modulator on transistors, the SAR logic as the yosys netlist of kit cells (transistor
* level), 48 + 32 cycles from PD release at -3 dBFS. Power is VDD x I(VDD) + VREF x I(VREF) at
* the bench sources, averaged over cycles 49-80, whole cycles after VALID (design-review R3), so
* the decoupling capacitors' charge averages out. 32 cycles (0.8 us, about a fifth of the tone's
* period): cycles 49-112 gave 0.72 mW at tt (CI verification of commit ffb7c50), against 4.5 mW
* asked and 3 mW as a stretch.
* Figures: p_mw, p_vdd_mw, p_vref_mw, first_cycle (49, the first averaged cycle).
.include ../design/ctdsm.spice
.include ../build/logic/sar_ctrl_cells.spice
.include include/supply.spice
.include include/loop_clock.spice
.param tpd=90n
.param ftone={3*40e6/512}
VIP vipg 0 sin(0.30 0.14142 {ftone})
VIN ving 0 sin(0.30 -0.14142 {ftone})
RIP vipg vinp 50
RIN ving vinn 50
XDUT vinp vinn clk vref pd d3 d2 d1 d0 valid vdd 0 ctdsm
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CVAL valid 0 10f
VCOND1 cvdd 0 {vdd}
VCOND2 cref 0 {vref}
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
save i(VSUP) i(VREFS) v(valid) v(cvdd) v(cref)
* cycle k starts at 100 ns + (k - 1) x 25 ns: cycles 49-80 run from 1.300 us to 2.100 us
tran 0.5n 2.12u 0 50p
rusage trantime traniter tranpoints
meas tran ivdd avg i(VSUP) from=1.3u to=2.1u
meas tran iref avg i(VREFS) from=1.3u to=2.1u
meas tran vok find v(valid) at=1.299u
let cv = v(cvdd)[0]
let cr = v(cref)[0]
let pv = -ivdd*cv*1e3
let pr = -iref*cr*1e3
let p = pv + pr
if vok > cv/2
  echo "p_mw = $&p"
  echo "p_vdd_mw = $&pv"
  echo "p_vref_mw = $&pr"
  echo "first_cycle = 49"
end
.endc
.end
