pd: power-down current with the clock running, input at common mode
* The whole modulator on transistors with the SAR logic as the yosys netlist of kit cells. It runs
* from t = 0 (PD low; the loop leaves reset at 0.6 us, cycle 21), enters power-down at tpd while
* CLK keeps running at 40 MHz (design-review R4), and the current of VDD and VREF together is averaged
* over 1.2-2.2 us (1.0 us, 40 clock periods, R4's least, after 0.4 us to settle).
* Figures: i_ua (VDD and VREF together), i_vdd_ua, i_vref_ua.
.include ../design/ctdsm.spice
.include ../build/logic/sar_ctrl_cells.spice
.include include/supply.spice
* clock: 40 MHz, 50 ps edges, 50 Ohm source; PD low from the start, high from tpd
.param tpd=0.8u
VCK ckg 0 pulse(0 {vdd} 100n 50p 50p 12.45n 25n)
RCK ckg clk 50
VPD pdg 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd})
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
* Step bound while a comparator can decide: at most about 50 ps from t = 0 until 40 ns after PD
* rises, free after that (the clock gate holds the internal clock low in PD). The latch
* regenerates with a time constant of about 20 ps, and a step of 200 ps into it makes ngspice's
* Newton iterate diverge and the run stop with 'timestep too small' (doc/failures/loop-timestep.md,
* doc/failures/quiet-phase-step.md). fsg 6.5 GHz: steps near 45 ps at this deck's reltol and trtol.
.include include/step_window.spice
XSW 0 step_window ton=-1u toff={tpd+40n} fsg=6.5g
.options klu
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
save i(VSUP) i(VREFS)
tran 0.5n 2.2u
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
