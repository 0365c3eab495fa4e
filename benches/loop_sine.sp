loop_sine: the whole modulator on transistors, -3 dBFS tone, in-band SNDR
* A noiseless loop's codes are not periodic in the record even with the tone on a whole bin, so the
* post script windows the spectrum (ctdsm.measure.sndr_db).
.include ../design/ctdsm.spice
.include include/sar_ctrl_cosim.spice
.include include/supply.spice
.include include/loop_clock.spice
.param tpd=90n
* tone on a whole bin of the 512-cycle record
.param tone_bin=3
.param ftone={tone_bin*40e6/512}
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
VCOND3 ctb 0 {tone_bin}
* Simulator settings of the long transients, chosen for run time (doc/failures/loop-sim-speed.md):
* KLU, reltol 2e-3, abstol 100 pA, vntol 10 uV, chgtol 0.1 fC, and xtrtol 2 (the truncation-error
* tolerance that ngspice uses with XSPICE devices in place of trtol; it sets 1 by default). They
* override the project's reltol of 1e-4; the comparisons against it are in that note.
* Maximum time step 50 ps (the fourth tran argument). The comparator's latch regenerates with a time
* constant of about 20 ps at tt (comp_speed: decision 392 ps at 1 mV, 345 ps at 10 mV, 47 ps a decade),
* and goes from its input to the rails in about 300 ps. A step of 200 ps or more into that
* regeneration spans a gain of e^10 in one step; ngspice 45's Newton iterate then diverges to 1e6 V
* and more, and its smaller retries start from that iterate (doc/failures/loop-timestep.md), so the
* run stops with 'timestep too small'. 50 ps keeps six or more points through each regeneration.
.options klu
.option reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
.control
save v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn) v(cvdd) v(ctb)
set xtrtol=2
tran 0.5n 14.12u 0 50p
rusage trantime traniter tranpoints
let cv = v(cvdd)[0]
let tb = v(ctb)[0]
echo "$&cv 0 $&tb" > loop_conditions.txt
linearize v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn)
wrdata loop.txt v(clk) v(pd) v(d3) v(d2) v(d1) v(d0) v(valid) v(xdut.rstl) v(xdut.yp) v(xdut.yn)
.endc
.end
