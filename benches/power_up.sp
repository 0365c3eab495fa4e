power_up: the whole modulator on transistors through a supply ramp, PD high, then wake-up
* Second review S3: VDD (and VREF with it) rises from 0 over 10 us with PD high; PD falls ahead of
* the first CLK rising edge after the supply source has reached 1.08 V (the port table: PD stays high
* until VDD is within 1.08-1.32 V), and the loop then runs as in loop_dc (DC input, the SAR logic's
* RTL in d_cosim) for 82 cycles.
* Figures (ctdsm/loop_figures.py power_up, post): fs_run_1_80 (longest full-scale run in cycles
* 1-80 after release), err_49_80_pct (|mean of cycles 49-80 - input| in % FS), release_cycle,
* valid_cycle, vdd_release_v (VDD at the macro's pin when PD falls).
*
* Sources. VDD and VREF ramp together (a reference on the chip's supply can't lead it) into the
* bench's supply network (include/supply_net.spice). PD is driven from the same supply until it is
* released: high means at VDD as VDD rises. The clock runs at its full level from 100 ns (it reaches
* only the clock gate's inputs). The input sits at its common mode from the start (a driver on
* another supply).
* The d_cosim view of the logic (include/sar_ctrl_cosim.spice) switches its inputs at the fixed
* {vdd}/2 and drives {vdd}: before PD crosses {vdd}/2 (half-way up the ramp) it sees PD low and its
* state is unknown, and through the ramp its outputs are not those of cells on the rising supply. PD
* resets it from half-way up the ramp on, more than 4 us before the release, so from the release on
* the logic's state is the reset state; the analog blocks see the whole ramp. What the cells do with
* PD low through the ramp is not judged here.
.include ../design/ctdsm.spice
.include include/sar_ctrl_cosim.spice
.include include/supply_net.spice
.param vin_fs=0
* ramp time; the time the supply source reaches 1.08 V; the release: 15 ns after the first CLK
* rising edge at or after that time (10 ns ahead of the next, mid low phase, as loop_dc's 90 ns);
* the stop: 82 whole cycles after the release (the figures read cycles 1-80)
.param tramp=10u
.param t108={tramp*1.08/vdd}
.param tpd={100n + 25n*ceil((t108 - 100n)/25n - 1e-6) + 15n}
.param tstop={tpd + 10n + 82*25n + 2n}
.csparam tstop={tstop}
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
VREFS vrefs 0 pwl(0 0 {tramp} {vref})
* Clock: 40 MHz, 50 ps edges, 50 Ohm source; the first rising edge after PD falls starts cycle 1.
VCK ckg 0 pulse(0 {vdd} 100n 50p 50p 12.45n 25n)
RCK ckg clk 50
* Power-down: follows the supply source up to tpd, then falls in 50 ps; 50 Ohm source
VPD pdg 0 pwl(0 0 {tpd} {vdd*tpd/tramp} {tpd+50p} 0)
RPD pdg pd 50
* input: 0.30 V common mode, vin_fs x 0.4 V differential, 50 Ohm a side
VIP vipg 0 {0.30 + vin_fs*0.2}
VIN ving 0 {0.30 - vin_fs*0.2}
RIP vipg vinp 50
RIN ving vinn 50
XDUT vinp vinn clk vref pd d3 d2 d1 d0 valid vdd 0 ctdsm
* outputs drive a 10 fF pin load each
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CVAL valid 0 10f
* conditions for the post script (vdd, vin_fs, tone bin)
VCOND1 cvdd 0 {vdd}
VCOND2 cfs 0 {vin_fs}
* Simulator settings: those of loop_dc (KLU, reltol 2e-3, xtrtol 2, abstol 100 pA, vntol 10 uV, chgtol 0.1 fC;
* the reasons are in benches/loop_dc.sp and doc/failures/loop-sim-speed.md).
* Step bound while a comparator can decide: at most about 50 ps from 25 ns before PD falls to the
* end, free through the ramp (PD high holds the internal clock low). The latch regenerates with a
* time constant of about 20 ps at tt, and a step of 200 ps into it makes ngspice's Newton iterate
* diverge and the run stop with 'timestep too small' (doc/failures/loop-timestep.md,
* doc/failures/quiet-phase-step.md). The CLK edges 15 ns and 2.5 ns before the release cut the step
* inside the open window, so the bound holds from there. fsg 5.2 GHz: steps near 45 ps at this
* deck's reltol and trtol.
.include include/step_window.spice
XSW 0 step_window ton={tpd-25n} toff={tstop+1u} fsg=5.2g
.options klu
.option reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
.control
save v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn) v(vdd) v(cvdd) v(cfs)
set xtrtol=2
tran 0.5n $&tstop
let cv = v(cvdd)[0]
let cf = v(cfs)[0]
echo "$&cv $&cf 0" > loop_conditions.txt
linearize v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn) v(vdd)
wrdata loop.txt v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn)
wrdata power_up_vdd.txt v(vdd)
.endc
.end
