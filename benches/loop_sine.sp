loop_sine: the whole modulator on transistors, -3 dBFS tone, in-band SNDR
* Transistor-level analog blocks with the SAR logic's RTL in d_cosim (through kit buffers), 48 + 512
* cycles from PD release. The tone sits on bin 3 of 512 at 40 MS/s (234.375 kHz), 0.2828 V peak
* differential (-3 dBFS of 0.4 V), so the record holds whole periods and needs no window.
* Figures (ctdsm/loop_figures.py, post): sndr_db over bins 1-16 (1.25 MHz), first_cycle (the first
* recorded cycle: after VALID, design-review R3), valid_cycle, vl_peak_mv (largest |V_L| over the
* record, R1). Transient devices are noiseless: the SNDR holds quantization, distortion and settling.
.include ../design/ctdsm.spice
.include include/sar_ctrl_cosim.spice
.include include/loop_sources.spice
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
* Simulator settings of the long transients, chosen for run time (doc/failures/loop-sim-speed.md):
* KLU, reltol 1e-3 (ngspice's default), abstol 100 pA, vntol 10 uV, chgtol 0.1 fC. They override
* the project's reltol of 1e-4; no whole record of this bench has been compared with a run at 1e-4.
* (reltol 2e-3 stopped a loop_dc run at 1.40 us with 'timestep too small'; chgtol at its default
* 0.01 fC made the run about twice as long.)
.options klu
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
.control
save v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn) v(cvdd)
tran 0.5n 14.12u
let cv = v(cvdd)[0]
echo "$&cv 0 3" > loop_conditions.txt
linearize v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn)
wrdata loop.txt v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn)
.endc
.end
