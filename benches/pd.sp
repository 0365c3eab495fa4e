pd: power-down current with the clock running, input at common mode
* The whole modulator on transistors with the SAR logic as the yosys netlist of kit cells. It runs
* from t = 0 (PD low; the loop leaves reset at 0.6 us, cycle 21), enters power-down at 0.8 us while
* CLK keeps running at 40 MHz (design-review R4), and the current of VDD and VREF together is averaged
* over 1.2-2.2 us (1.0 us, 40 clock periods, R4's least, after 0.4 us to settle). Settling: a record
* of this deck at ff_hot with power-down at 1.0 us (2026-12-20, schematic) had its 0.2 us means of
* the current within 0.25 % of the final one from 0.2 us after the entry on (5.243 uA over 1.2-1.4
* us, 5.231 uA over 3.0-3.2 us).
* Figures: i_ua (VDD and VREF together), i_vdd_ua, i_vref_ua.
.include ../design/ctdsm.spice
.include ../build/logic/sar_ctrl_cells.spice
.include include/supply.spice
* clock: 40 MHz, 50 ps edges, 50 Ohm source; PD low from the start, high from 0.8 us
VCK ckg 0 pulse(0 {vdd} 100n 50p 50p 12.45n 25n)
RCK ckg clk 50
VPD pdg 0 pwl(0 0 0.8u 0 0.80005u {vdd})
RPD pdg pd 50
VIP vipg 0 0.30
VIN ving 0 0.30
RIP vipg vinp 50
RIN ving vinn 50
XDUT vinp vinn clk vref pd d3 d2 d1 d0 valid vdd 0 ctdsm
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CVAL valid 0 10f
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
save i(VSUP) i(VREFS)
tran 0.5n 2.2u 0 50p
rusage trantime traniter tranpoints
meas tran ivdd avg i(VSUP) from=1.2u to=2.2u
meas tran iref avg i(VREFS) from=1.2u to=2.2u
let iv = -ivdd*1e6
let ir = -iref*1e6
let i = iv + ir
echo "i_ua = $&i"
echo "i_vdd_ua = $&iv"
echo "i_vref_ua = $&ir"
.endc
.end
